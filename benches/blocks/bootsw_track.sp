bootstrapped switch tracking, on-resistance, pedestal and leakage with held inputs
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}

* CONTROLS through kit inverters
* TRKB is shifted against TRK by -100, 0 and +100 ps in three passes.
VTRK strk 0 pulse({vdd} 0 200n 100p 100p 625n 1.1u)
XITRK trk strk vdd 0 sg13g2_inv_1
VTRKB strkb 0 pulse(0 {vdd} 200n 100p 100p 625n 1.1u)
XITRKB trkb strkb vdd 0 sg13g2_inv_1
CWTRK trk 0 12f
CWTRKB trkb 0 12f

* INPUT
* One held level per frame, 0.2 V to 1.0 V. Right after sampling the source jumps to the far end
* of the range, so the hold sees the largest drain-source voltage.
VSRC src 0 pwl(0 0.2 830n 0.2 831n 1.0 1270n 1.0 1271n 0.4 1930n 0.4 1931n 1.0 2370n 1.0
+ 2371n 0.6 3030n 0.6 3031n 0.2 3470n 0.2 3471n 0.8 4130n 0.8 4131n 0.2 4570n 0.2 4571n 1.0
+ 5230n 1.0 5231n 0.2)
RSRC src vin 100

* LOAD
* The top plate is kicked by 0.4 V at every tracking start, as the DAC reset does, and a 20 uA
* sink runs from 300 ns to 400 ns into tracking to read the on-resistance. Leakage is the charge
* that the switch passes through VLK in the hold, over 0.6 pF. The comparator stays in reset, and
* its input relaxes slowly in a way that a clocked comparator does not, so the drift of the held
* plate is printed apart from it.
VBOT bot 0 pwl(0 0 200n 0 200.2n 0.4 1300n 0.4 1300.2n 0 2400n 0 2400.2n 0.4 3500n 0.4
+ 3500.2n 0 4600n 0 4600.2n 0.4)
CT vout bot 0.6p
IRON vout 0 pulse(0 20u 500n 1n 1n 99n 1.1u)
VREFN refn 0 0.6
XCMP vout refn 0 cmpp cmpn vdd 0 quesar_comp
CCP cmpp 0 10f
CCN cmpn 0 10f

XDUT vin swout trk trkb vdd 0 quesar_bootsw
VLK swout vout 0

.control
save v(vdd) i(vlk) v(trk) v(vin) v(vout) v(src)

setplot const
let supply = @vdd[dc]
let settle_worst = 0
let ron_max = 0
let ron_min = 1e9
let pedestal_max = -1e3
let pedestal_min = 1e3
let feed_worst = 0
let leak_worst = 0
let drift_worst = 0
let track_worst = 0
let failures = 0
let pass = 0

foreach skewname early none late
  setplot const
  let skew = (pass - 1) * 100p
  let tdb = 200n + skew
  alter @vtrkb[pulse] = [ 0 $&supply $&tdb 100p 100p 625n 1.1u ]
  tran 50p 5.7u 0 1n
  set tplot = $curplot
  define mx(first_arg, second_arg) (first_arg + second_arg + abs(first_arg - second_arg)) / 2

  let period = 1.1u
  let first = 200n
  let drop = v(vin) - v(vout)
  let k = 0
  let pass_settle = 0
  let pass_ron_max = 0
  let pass_ron_min = 1e9
  let pass_ped_max = -1e3
  let pass_ped_min = 1e3
  let pass_feed = 0
  let pass_leak = 0
  let pass_drift = 0
  let pass_track = 0
  let pass_fail = 0
  foreach level 020 040 060 080 100
    let tr = first + k * period
    let tf = tr + 625n
    let tpre = tr + 290n
    let tron = tr + 390n
    let tend = tf - 1n
    let thold = tf + 4n
    let tfeed = tf + 20n
    let tleak = tf + 420n
    meas tran vpre find v(vout) at=$&tpre
    meas tran dpre find drop at=$&tpre
    meas tran dron find drop at=$&tron
    meas tran vend find v(vout) at=$&tend
    meas tran send find v(src) at=$&tend
    meas tran vhold find v(vout) at=$&thold
    meas tran vfeed find v(vout) at=$&tfeed
    meas tran vleak find v(vout) at=$&tleak
    meas tran qleak integ i(vlk) from=$&tfeed to=$&tleak
    let err = abs(v(vout) - vpre)
    let tset = -1
    meas tran tset when err=0.35m cross=last from=$&tr to=$&tpre
    if tset < 0
      let pass_fail = pass_fail + 1
    end
    let settle_ns = (tset - tr) * 1e9
    let ron = (dron - dpre) / 20u
    let track_uv = (vend - send) * 1e6
    let pedestal_mv = (vhold - vend) * 1e3
    let feed_uv = (vfeed - vhold) * 1e6
    let drift_uv = (vleak - vfeed) * 1e6
    let leak_uv = qleak / 0.6p * 1e6
    echo "settle_{$skewname}_vin{$level}_ns = $&settle_ns"
    echo "ron_{$skewname}_vin{$level}_ohm = $&ron"
    echo "pedestal_{$skewname}_vin{$level}_mv = $&pedestal_mv"
    echo "feedthrough_{$skewname}_vin{$level}_uv = $&feed_uv"
    echo "leak_{$skewname}_vin{$level}_uv = $&leak_uv"
    echo "drift_{$skewname}_vin{$level}_uv = $&drift_uv"
    let pass_settle = mx(pass_settle, settle_ns)
    let pass_ron_max = mx(pass_ron_max, ron)
    let pass_ron_min = -mx(-pass_ron_min, -ron)
    let pass_ped_max = mx(pass_ped_max, pedestal_mv)
    let pass_ped_min = -mx(-pass_ped_min, -pedestal_mv)
    let pass_feed = mx(pass_feed, abs(feed_uv))
    let pass_leak = mx(pass_leak, abs(leak_uv))
    let pass_drift = mx(pass_drift, abs(drift_uv))
    let pass_track = mx(pass_track, abs(track_uv))
    let k = k + 1
  end

  setplot const
  let settle_worst = mx(settle_worst, {$tplot}.pass_settle)
  let ron_max = mx(ron_max, {$tplot}.pass_ron_max)
  let ron_min = -mx(-ron_min, -{$tplot}.pass_ron_min)
  let pedestal_max = mx(pedestal_max, {$tplot}.pass_ped_max)
  let pedestal_min = -mx(-pedestal_min, -{$tplot}.pass_ped_min)
  let feed_worst = mx(feed_worst, {$tplot}.pass_feed)
  let leak_worst = mx(leak_worst, {$tplot}.pass_leak)
  let drift_worst = mx(drift_worst, {$tplot}.pass_drift)
  let track_worst = mx(track_worst, {$tplot}.pass_track)
  let failures = failures + {$tplot}.pass_fail
  destroy $tplot
  let pass = pass + 1
end

let pedestal_spread_mv = pedestal_max - pedestal_min
echo "settle_worst_ns = $&settle_worst"
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "pedestal_max_mv = $&pedestal_max"
echo "pedestal_min_mv = $&pedestal_min"
echo "pedestal_spread_mv = $&pedestal_spread_mv"
echo "feedthrough_worst_uv = $&feed_worst"
echo "leak_worst_uv = $&leak_worst"
echo "held_drift_worst_uv = $&drift_worst"
echo "track_error_worst_uv = $&track_worst"
echo "supply_v = $&supply"
echo "failed_measures = $&failures"
if failures > 0
  echo "Error: $&failures frames did not settle inside the window"
end
.endc
.end
