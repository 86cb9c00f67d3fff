comparator resolve time, kickback and energy against input and common mode
.option method=gear reltol=1e-4

* SUPPLIES
VDDC vddc 0 {vdd}
VDDK vddk 0 {vdd}

* CLOCK through a kit inverter on its own supply
VCK sck 0 pulse({vdd} 0 15.625n 100p 100p 15.525n 31.25n)
XICK clkc sck vddk 0 sg13g2_inv_1
CWK clkc 0 5f

* INPUT SEQUENCE
* Slot 0 presets the latch. Slots 1 to 24 step through 0.35, 1, 10 and 100 mV of alternating
* sign at common modes of 0.50, 0.62 and 0.70 V, so every decision flips the outputs.
VCM vcm 0 pwl(0 620m 31.75n 620m 31.85n 500m 281.75n 500m 281.85n 620m 531.75n 620m 531.85n 700m)
VDP vip vcm pwl(0 -50m 31.75n -50m 31.85n 0.175m 63n 0.175m 63.1n -0.175m 94.25n -0.175m
+ 94.35n 0.5m 125.5n 0.5m 125.6n -0.5m 156.75n -0.5m 156.85n 5m 188n 5m 188.1n -5m 219.25n -5m
+ 219.35n 50m 250.5n 50m 250.6n -50m 281.75n -50m 281.85n 0.175m 313n 0.175m 313.1n -0.175m
+ 344.25n -0.175m 344.35n 0.5m 375.5n 0.5m 375.6n -0.5m 406.75n -0.5m 406.85n 5m 438n 5m 438.1n -5m
+ 469.25n -5m 469.35n 50m 500.5n 50m 500.6n -50m 531.75n -50m 531.85n 0.175m 563n 0.175m
+ 563.1n -0.175m 594.25n -0.175m 594.35n 0.5m 625.5n 0.5m 625.6n -0.5m 656.75n -0.5m 656.85n 5m
+ 688n 5m 688.1n -5m 719.25n -5m 719.35n 50m 750.5n 50m 750.6n -50m)
VDN vin vcm pwl(0 50m 31.75n 50m 31.85n -0.175m 63n -0.175m 63.1n 0.175m 94.25n 0.175m
+ 94.35n -0.5m 125.5n -0.5m 125.6n 0.5m 156.75n 0.5m 156.85n -5m 188n -5m 188.1n 5m 219.25n 5m
+ 219.35n -50m 250.5n -50m 250.6n 50m 281.75n 50m 281.85n -0.175m 313n -0.175m 313.1n 0.175m
+ 344.25n 0.175m 344.35n -0.5m 375.5n -0.5m 375.6n 0.5m 406.75n 0.5m 406.85n -5m 438n -5m 438.1n 5m
+ 469.25n 5m 469.35n -50m 500.5n -50m 500.6n 50m 531.75n 50m 531.85n -0.175m 563n -0.175m
+ 563.1n 0.175m 594.25n 0.175m 594.35n -0.5m 625.5n -0.5m 625.6n 0.5m 656.75n 0.5m 656.85n -5m
+ 688n -5m 688.1n 5m 719.25n 5m 719.35n -50m 750.5n -50m 750.6n 50m)

* TOP PLATES
* A bench switch sets each plate from 9 ns to 13 ns into the slot. The plates float at 0.6 pF
* for the rest of it and take the kickback as the DAC would, and what is left of it after
* 8.5 ns of reset is the residual seen by the next decision.
VSW swc 0 pulse(0 1 9n 100p 100p 3.9n 31.25n)
SP inp vip swc 0 benchsw
SN inn vin swc 0 benchsw
.model benchsw sw vt=0.5 vh=0.1 ron=50 roff=1e15
CTP inp 0 0.6p
CTN inn 0 0.6p

* DEVICE UNDER TEST
XDUT inp inn clkc outp outn vddc 0 quesar_comp
COP outp 0 10f
CON outn 0 10f
.ic v(outp)=0

.control
save v(vddc) v(clkc) v(inp) v(inn) v(outp) v(outn) i(vddc)
tran 10p 795n 0 50p
let period = 31.25n
let supply = v(vddc)[0]
let half = supply / 2
let vdiff = v(inp) - v(inn)
let worst = 0
let wrong = 0
let kick_peak = 0
let kick_left = 0
let fails = 0
let k = 1
foreach cm 050 062 070
  foreach lab p035 n035 p1 n1 p10 n10 p100 n100
    let positive = (k % 2) = 1
    let tfrom = k * period + 14n
    let tck = -1
    meas tran tck when v(clkc)=$&half rise=1 td=$&tfrom
    let tbefore = tck - 50p
    let tend = (k + 1) * period - 0.3n
    let tleft = (k + 1) * period + 8.5n
    meas tran vbefore find vdiff at=$&tbefore
    meas tran vleft find vdiff at=$&tleft
    meas tran vhi max vdiff from=$&tck to=$&tend
    meas tran vlo min vdiff from=$&tck to=$&tend
    meas tran pend find v(outp) at=$&tend
    let tup = -1
    let tdown = -1
    if positive
      meas tran tup when v(outp)=$&half rise=1 td=$&tck
      meas tran tdown when v(outn)=$&half fall=1 td=$&tck
    else
      meas tran tup when v(outn)=$&half rise=1 td=$&tck
      meas tran tdown when v(outp)=$&half fall=1 td=$&tck
    end
    if tck < 0 | tup < 0 | tdown < 0
      let fails = fails + 1
      let tres = 999e-9
    else
      let tres = tup - tck
      if tdown - tck > tres
        let tres = tdown - tck
      end
    end
    if (pend > half) ne positive
      let wrong = wrong + 1
    end
    if tres > worst
      let worst = tres
    end
    let kp = abs(vhi - vbefore)
    if abs(vlo - vbefore) > kp
      let kp = abs(vlo - vbefore)
    end
    if kp > kick_peak
      let kick_peak = kp
    end
    if abs(vleft - vbefore) > kick_left
      let kick_left = abs(vleft - vbefore)
    end
    let tres_ns = tres * 1e9
    let vin_mv = vbefore * 1e3
    echo "resolve_cm{$cm}_{$lab}_ns = $&tres_ns"
    echo "input_cm{$cm}_{$lab}_mv = $&vin_mv"
    let k = k + 1
  end
end
meas tran qsup integ i(vddc) from=281.25n to=531.25n
let energy_fj = -qsup * supply / 8 * 1e15
let worst_ns = worst * 1e9
let kick_peak_uv = kick_peak * 1e6
let kick_left_uv = kick_left * 1e6
let power_uw = energy_fj * 11e-3
echo "resolve_worst_ns = $&worst_ns"
echo "wrong_decisions = $&wrong"
echo "failed_measures = $&fails"
echo "kickback_peak_uv = $&kick_peak_uv"
echo "kickback_residual_uv = $&kick_left_uv"
echo "energy_per_decision_fj = $&energy_fj"
echo "power_11_decisions_uw = $&power_uw"
if fails > 0
  echo "Error: $&fails decisions gave no output edge"
end
if wrong > 0
  echo "Error: $&wrong decisions ended on the wrong side"
end
.endc
.end
