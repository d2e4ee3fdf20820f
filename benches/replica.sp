* replica: bias loop stability, headroom and load currents

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

* The bias blocks and the ring alone, held by en, at an operating point of
* their own; the buffers and the divider are left out.
.options num_threads=1

vdd   vdd    0   {vdd}
iref  vdd    ibias 50u
vtun  vtsrc  0   0.2
rtun  vtsrc  vtune 50
ven   en     0   0

xbias ibias nbias pbias vref vdd 0 bias
xv2i  vtune vref nbias pbias yref ix vdd 0 v2i
xsrv  ysum yref ix va_amp va vbx pbias vdd 0 va_servo
xrep  tailg tl_amp tl_in va vb2_amp vb2 vbx nbias pbias vdd 0 replica
xcore en tailg va vb2 vbx ysum p1 n1 p2 n2 p3 n3 p4 n4 vdd vsscore ring_core

* The ring's tail current is its ground current less what its eight y sinks
* carry: device probes do not reach the extracted core. vcore reads the
* ground current, and a copy of the y sink at the mean y voltage gives its
* resistance at this corner.
vcore vsscore 0   0
vcal  ycal    0   0.2
xrcal ycal    0   0 rppd w=2u l=3u b=0

* loop probes, voltage and current injection for each loop
vpt   tl_amp  tl_in dc 0 ac 0
ipt   0       tl_in dc 0 ac 0
vpb   vb2_amp vb2   dc 0 ac 0
ipb   0       vb2   dc 0 ac 0
vpa   va_amp  va    dc 0 ac 0
ipa   0       va    dc 0 ac 0

* Operating-point guesses near the typical solution; without them the
* solver can settle in the dead state of the loops.
.nodeset v(va)=0.7 v(vb2)=0.3 v(tailg)=0.45 v(tl_in)=0.7 v(ysum)=0.1 v(yref)=0.1
.nodeset v(p1)=0.8 v(n1)=0.8 v(p2)=0.8 v(n2)=0.8 v(p3)=0.8 v(n3)=0.8 v(p4)=0.8 v(n4)=0.8
.nodeset v(xrep.oc)=0.8 v(xrep.oh)=0.79 v(xrep.ol)=0.82 v(xrep.vcm)=0.8

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* Each loop is opened at its amplifier output by a voltage and a current
* probe, combined as in Tian's method. A loop whose gain never reaches 1 has
* no margin to print, and its figure is left out.
.control
let pm_worst = 1000
let cm_pm_worst = 1000
let servo_pm_worst = 1000
let crossings_missing = 0
let vb2_worst = 10
let vsd1_worst = 10
let tail_worst = 10
let m1_margin_worst = 10
let tail_margin_worst = 10
let tail_dev_worst = 0
let cm_dev_worst = 0
let i2_ratio_floor = -1
let i2_open_floor = -1
let pass = 0

foreach vt 0.2 1.0
  alter vtun dc = $vt

  * Ring tail current per stage, at the balanced point with en high, where
  * every stage carries the same current (held, stage 1's hold pair lifts its
  * tail drain and current). The ring's ground current less its y sinks.
  op
  let vdd_now = v(vdd)
  alter ven dc = $&vdd_now
  op
  let ymean = v(xcore.x1.yp) + v(xcore.x1.yn) + v(xcore.x2.yp) + v(xcore.x2.yn)
  let ymean = (ymean + v(xcore.x3.yp) + v(xcore.x3.yn) + v(xcore.x4.yp) + v(xcore.x4.yn)) / 8
  alter vcal dc = $&ymean
  op
  let ymean = v(xcore.x1.yp) + v(xcore.x1.yn) + v(xcore.x2.yp) + v(xcore.x2.yn)
  let ymean = (ymean + v(xcore.x3.yp) + v(xcore.x3.yn) + v(xcore.x4.yp) + v(xcore.x4.yn)) / 8
  let ry = v(ycal) / (-i(vcal))
  let iring = (i(vcore) - 8 * ymean / ry) / 4
  let iset = 4 * @n.xrep.xsc.nsg13_lv_nmos[ids]
  let tail_dev = abs(iring - iset) / iset * 100
  echo "replica at vtune $vt: I_tail $&iset A set, $&iring A in a ring stage ($&tail_dev %), en high"
  if tail_dev > tail_dev_worst
    let tail_dev_worst = tail_dev
  end
  alter ven dc = 0
  op

  * Headroom at the balanced point of stage 2, against the saturation
  * voltages of the replica's copies: its closed load's M1 runs at a ring M1's
  * current density and its sinks share the ring tails' gate and drain
  * voltage. The replica's closed load carries I_tail/4 in its sink and half
  * of a ring load's I2.
  let vsd1 = v(vdd) - v(p2)
  let tail_v = v(xcore.x2.tail)
  let vb2_now = v(vb2)
  let m1_margin = vsd1 - @n.xrep.xlc.xm1.nsg13_lv_pmos[vdss]
  let tail_margin = tail_v - @n.xrep.xsc.nsg13_lv_nmos[vdss]
  let itail = 4 * @n.xrep.xsc.nsg13_lv_nmos[ids]
  let i2 = 2 * abs(@n.xrep.xlc.xm2.nsg13_lv_pmos[ids])
  let i2_heavy = abs(@n.xrep.xlh.xm2.nsg13_lv_pmos[ids])
  let i2_light = abs(@n.xrep.xll.xm2.nsg13_lv_pmos[ids])
  let ratio = i2 / itail
  let cm_dev = abs(v(xrep.oc) - v(xrep.vcm))

  echo "replica at vtune $vt: M1 source-drain $&vsd1 V, tail drain $&tail_v V, vb2 $&vb2_now V"
  echo "replica at vtune $vt: M1 saturation margin $&m1_margin V, tail saturation margin $&tail_margin V"
  echo "replica at vtune $vt: I_tail $&itail A, ring I2 $&i2 A, I2/I_tail $&ratio, opened M2 $&i2_heavy A and $&i2_light A"
  if vsd1 < vsd1_worst
    let vsd1_worst = vsd1
  end
  if tail_v < tail_worst
    let tail_worst = tail_v
  end
  if m1_margin < m1_margin_worst
    let m1_margin_worst = m1_margin
  end
  if tail_margin < tail_margin_worst
    let tail_margin_worst = tail_margin
  end
  if vb2_now < vb2_worst
    let vb2_worst = vb2_now
  end
  if cm_dev > cm_dev_worst
    let cm_dev_worst = cm_dev
  end
  * the first pass is the floor, vtune 0.2 V
  if pass = 0
    let i2_ratio_floor = ratio
    let i2_open_floor = i2_heavy
    if i2_light < i2_open_floor
      let i2_open_floor = i2_light
    end
  end
  let pass = pass + 1

  * swing loop
  alter vpt acmag = 1
  ac dec 20 1k 10g
  let tv = -v(tl_amp) / v(tl_in)
  set first = $curplot
  alter vpt acmag = 0
  alter ipt acmag = 1
  ac dec 20 1k 10g
  alter ipt acmag = 0
  let ti = -i(vpt) / (i(vpt) + 1)
  let tv2 = {$first}.tv
  let loop = (tv2 * ti - 1) / (tv2 + ti + 2)
  let mag = abs(loop)
  let phase = 180 / pi * cph(loop)
  if vecmax(mag) < 1
    let crossings_missing = crossings_missing + 1
    echo "swing loop at vtune $vt: loop gain below 1 at every frequency, no margin"
  else
    meas ac ugf when mag = 1
    meas ac phase_ugf find phase when mag = 1
    let margin = 180 + phase_ugf - 360 * floor((phase[0] + 180) / 360)
    if abs(phase[0] - 360 * floor((phase[0] + 180) / 360)) > 90
      let margin = -180
    end
    let ugf_mhz = ugf / 1e6
    echo "swing loop at vtune $vt: unity gain at $&ugf_mhz MHz, margin $&margin deg"
    if margin < pm_worst
      let pm_worst = margin
    end
  end

  * common-mode loop
  alter vpb acmag = 1
  ac dec 20 1k 10g
  let tv = -v(vb2_amp) / v(vb2)
  set first = $curplot
  alter vpb acmag = 0
  alter ipb acmag = 1
  ac dec 20 1k 10g
  alter ipb acmag = 0
  let ti = -i(vpb) / (i(vpb) + 1)
  let tv2 = {$first}.tv
  let loop = (tv2 * ti - 1) / (tv2 + ti + 2)
  let mag = abs(loop)
  let phase = 180 / pi * cph(loop)
  if vecmax(mag) < 1
    let crossings_missing = crossings_missing + 1
    echo "common-mode loop at vtune $vt: loop gain below 1 at every frequency, no margin"
  else
    meas ac ugf when mag = 1
    meas ac phase_ugf find phase when mag = 1
    let margin = 180 + phase_ugf - 360 * floor((phase[0] + 180) / 360)
    if abs(phase[0] - 360 * floor((phase[0] + 180) / 360)) > 90
      let margin = -180
    end
    let ugf_mhz = ugf / 1e6
    echo "common-mode loop at vtune $vt: unity gain at $&ugf_mhz MHz, margin $&margin deg"
    if margin < cm_pm_worst
      let cm_pm_worst = margin
    end
  end

  * va servo
  alter vpa acmag = 1
  ac dec 20 1k 10g
  let tv = -v(va_amp) / v(va)
  set first = $curplot
  alter vpa acmag = 0
  alter ipa acmag = 1
  ac dec 20 1k 10g
  alter ipa acmag = 0
  let ti = -i(vpa) / (i(vpa) + 1)
  let tv2 = {$first}.tv
  let loop = (tv2 * ti - 1) / (tv2 + ti + 2)
  let mag = abs(loop)
  let phase = 180 / pi * cph(loop)
  if vecmax(mag) < 1
    let crossings_missing = crossings_missing + 1
    echo "va servo at vtune $vt: loop gain below 1 at every frequency, no margin"
  else
    meas ac ugf when mag = 1
    meas ac phase_ugf find phase when mag = 1
    let margin = 180 + phase_ugf - 360 * floor((phase[0] + 180) / 360)
    if abs(phase[0] - 360 * floor((phase[0] + 180) / 360)) > 90
      let margin = -180
    end
    let ugf_mhz = ugf / 1e6
    echo "va servo at vtune $vt: unity gain at $&ugf_mhz MHz, margin $&margin deg"
    if margin < servo_pm_worst
      let servo_pm_worst = margin
    end
  end
end

if pm_worst < 1000
  echo "pm_deg = $&pm_worst"
end
if cm_pm_worst < 1000
  echo "cm_pm_deg = $&cm_pm_worst"
end
if servo_pm_worst < 1000
  echo "servo_pm_deg = $&servo_pm_worst"
end
let cm_error_mv = cm_dev_worst * 1e3
let i2_open_ua = i2_open_floor * 1e6
echo "crossings_missing = $&crossings_missing"
echo "vb2_min_v = $&vb2_worst"
echo "m1_vsd_min_v = $&vsd1_worst"
echo "tail_min_v = $&tail_worst"
echo "m1_sat_margin_v = $&m1_margin_worst"
echo "tail_sat_margin_v = $&tail_margin_worst"
echo "tail_match_pct = $&tail_dev_worst"
echo "cm_error_mv = $&cm_error_mv"
echo "i2_over_itail_floor = $&i2_ratio_floor"
echo "i2_open_ua = $&i2_open_ua"
.endc

.end
