* replica: loop stability, device margins and output common mode

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1
.param vdd=1.2

vdd   vdd    0   {vdd}
iref  vdd    ibias 50u
vtun  vtsrc  0   0.2
rtun  vtsrc  vtune 50
ven   en     0   {vdd}

xbias ibias nbias pbias vref vcm vsw vdd 0 bias
xv2i  vtune vref nbias pbias itail vdd 0 v2i
xrep  itail nbias pbias vcm vsw va_amp va vb2_amp vb2 vbx vdd 0 replica
xcore en itail va vb2 vbx p1 n1 p2 n2 p3 n3 p4 n4 vdd 0 ring_core

* loop probes, voltage and current injection for each loop
vpa   va_amp  va   dc 0 ac 0
ipa   0       va   dc 0 ac 0
vpb   vb2_amp vb2  dc 0 ac 0
ipb   0       vb2  dc 0 ac 0

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
let pm_worst = 1000
let cm_pm_worst = 1000
let ugf_worst = 1e12
let cm_ugf_worst = 0
let i2_worst = 1
let vb2_worst = 10
let cm_dev_worst = 0

foreach vt 0.2 1.0
  alter vtun dc = $vt

  * operating point and margins
  op
  let i2 = @n.xrep.xlh.xm2.nsg13_lv_pmos[ids]
  let cm_dev = abs((v(p1) + v(n1)) / 2 - v(vcm))
  let vb2_now = v(vb2)
  echo "replica at vtune $vt: opened-load M2 $&i2 A, vb2 $&vb2_now V, va $&v(va) V, stage common mode off by $&cm_dev V"
  if i2 < i2_worst
    let i2_worst = i2
  end
  if vb2_now < vb2_worst
    let vb2_worst = vb2_now
  end
  if cm_dev > cm_dev_worst
    let cm_dev_worst = cm_dev
  end

  * swing loop, voltage then current injection; the margin is taken from
  * the phase at low frequency, and a loop positive there gets -180
  alter vpa acmag = 1
  ac dec 20 10k 10g
  let tv = -v(va_amp) / v(va)
  set first = $curplot
  alter vpa acmag = 0
  alter ipa acmag = 1
  ac dec 20 10k 10g
  alter ipa acmag = 0
  let ti = -i(vpa) / (i(vpa) + 1)
  let tv2 = {$first}.tv
  let loop = (tv2 * ti - 1) / (tv2 + ti + 2)
  let mag = abs(loop)
  let phase = 180 / pi * cph(loop)
  meas ac ugf when mag = 1
  meas ac phase_ugf find phase when mag = 1
  let pm = 180 + phase_ugf - 360 * floor((phase[0] + 180) / 360)
  if abs(phase[0] - 360 * floor((phase[0] + 180) / 360)) > 90
    let pm = -180
  end
  if pm < pm_worst
    let pm_worst = pm
  end
  if ugf < ugf_worst
    let ugf_worst = ugf
  end

  * common-mode loop
  alter vpb acmag = 1
  ac dec 20 10 10g
  let tv = -v(vb2_amp) / v(vb2)
  set first = $curplot
  alter vpb acmag = 0
  alter ipb acmag = 1
  ac dec 20 10 10g
  alter ipb acmag = 0
  let ti = -i(vpb) / (i(vpb) + 1)
  let tv2 = {$first}.tv
  let loop = (tv2 * ti - 1) / (tv2 + ti + 2)
  let mag = abs(loop)
  let phase = 180 / pi * cph(loop)
  meas ac cm_ugf when mag = 1
  meas ac cm_phase_ugf find phase when mag = 1
  let cm_pm = 180 + cm_phase_ugf - 360 * floor((phase[0] + 180) / 360)
  if abs(phase[0] - 360 * floor((phase[0] + 180) / 360)) > 90
    let cm_pm = -180
  end
  if cm_pm < cm_pm_worst
    let cm_pm_worst = cm_pm
  end
  if cm_ugf > cm_ugf_worst
    let cm_ugf_worst = cm_ugf
  end
end

let ugf_mhz = ugf_worst / 1e6
let cm_ugf_mhz = cm_ugf_worst / 1e6
let i2_open_ua = i2_worst * 1e6
let cm_error_mv = cm_dev_worst * 1e3
echo "pm_deg = $&pm_worst"
echo "cm_pm_deg = $&cm_pm_worst"
echo "ugf_mhz = $&ugf_mhz"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "i2_open_ua = $&i2_open_ua"
echo "vb2_min_v = $&vb2_worst"
echo "cm_error_mv = $&cm_error_mv"
.endc

.end
