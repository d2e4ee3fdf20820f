* poweron: ring start at bias ready after a supply ramp with en tied high

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* Supply and ibias ramp together from 0 V over tramp, as on a tester, with en
* tied to the supply through 50 ohm. The ring is held until the bias ready
* detector lets it go.
.param tramp=1u
.param tlimit=3u
.param tfine=2p
.param tlead=20n
.param tspan=50n
.param tsave=60n
.csparam tsave={tsave}
.csparam tspan={tspan}
.csparam tlimit={tlimit}
.csparam tfine={tfine}
.csparam tlead={tlead}
.csparam vhalf={vdd/2}

vdd   vdd    0   pwl(0 0 {tramp} {vdd})
iref  vdd    ibias pwl(0 0 {tramp} 50u)
vtun  vtsrc  0   0.6
rtun  vtsrc  vtune 50
ren   vdd    en  50
vten  tesrc  0   0
rten  tesrc  test_en 50

.include $ROOT/spice/hanvoc.sp
xdut  vtune ibias en test_en clk_out clk_div vdd 0 hanvoc
cload clk_out 0 50f
cdiv  clk_div 0 10f

* step marker for the ring phase, on a node of its own; its pulses start at
* tlimit, past the end of the first run, until the second run moves them
vtick tick   0   pulse(0 1 {tlimit} 3.5p 3.5p 3.5p 14p)
rtick tick   0   1k

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* The maximum step must stay under tfine, a hundredth of the period at
* 5 GHz, while the ring runs, but a 2 ps step over the whole power-up would
* take about 45 min, and steps much over 5 ns stop the solver in the bias
* loops' settling ("timestep too small"). The first run, at a 5 ns maximum
* step, finds when ring_en rises. The second is the same run, with vtick's
* pulses starting tlead before that time, which holds the gate's filter
* time: the solver steps onto every corner of a pulse, 3.5 ps apart, which
* holds its step under 1.9 ps from there on; a stop and resume would lose
* that. It runs tspan past the first run's rise of ring_en, which holds the
* 32 ns after it that the mode check reads, and saves from tsave before
* it. The post script fails the run if ring_en rises before the fine steps
* start. Near the kick the solver takes steps of 1e-20 s, so the times are
* written with 16 digits.
.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* first run, up to the rise of ring_en
save xdut.ring_en
stop when v(xdut.ring_en) gt $&vhalf
tran 1n $&tlimit 0 5n uic
let last = length(time) - 1
let tfire = time[last]
let fired = v(xdut.ring_en)[last] gt vhalf
let ts = tfire - tlead
let t0 = tfire - tsave
let t1 = tfire + tspan
* the first run's results are kept in shell variables, because its plot
* is destroyed before the second run and each run has a plot of its own
set fired = "$&fired"
set tfire = "$&tfire"
set tswitch = "$&ts"
set tsave = "$&t0"
set tstop = "$&t1"
echo "poweron: first run ends at $tfire s, ring_en high $fired"
delete all
destroy all

if $fired
  * the same run, fine from tlead before ring_en rises
  alter @vtick[pulse] = [ 0 1 $tswitch 3.5p 3.5p 3.5p 14p ]
  save xdut.ring_en xdut.xrep.oc xdut.xrep.vcm xdut.ysum xdut.yref
  +    xdut.p1 xdut.n1 xdut.p2 xdut.n2 xdut.p3 xdut.n3 xdut.p4 xdut.n4
  tran 1n $tstop $tsave 5n uic
  let p1 = v(xdut.p1)
  let n1 = v(xdut.n1)
  let p2 = v(xdut.p2)
  let n2 = v(xdut.n2)
  let p3 = v(xdut.p3)
  let n3 = v(xdut.n3)
  let p4 = v(xdut.p4)
  let n4 = v(xdut.n4)
  let oc = v(xdut.xrep.oc)
  let vcm = v(xdut.xrep.vcm)
  let ysum = v(xdut.ysum)
  let yref = v(xdut.yref)
  let ring_en = v(xdut.ring_en)
  let fine_from = time * 0 + $tswitch
  let band_low = time * 0 + 1.1e9
  let band_high = time * 0 + 5.3e9
  let step_limit = time * 0 + tfine
  wrdata poweron.dat oc vcm ysum yref ring_en p1 n1 p2 n2 p3 n3 p4 n4
  +      fine_from band_low band_high step_limit
else
  echo "poweron: ring_en did not rise within $&tlimit s, no waveform written"
end
.endc

.end
