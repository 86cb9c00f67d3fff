quesar detector noise at its crossing, an estimate from .noise
.include $ROOT/cells/quesar_precharge.spice
.include $ROOT/cells/quesar_xdet.spice

* SUPPLY, REFERENCE AND RESERVOIR
* VDEC comes from a source here, swept to the crossing and carrying the AC input.
VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
VS VDEC 0 dc {vref} ac 1

* CONTROLS
* Armed and enabled, out of reset. The amplifier's own enable is held on: at a DC operating
* point the done latch could otherwise settle in the state that turns it off.
VDETEN DETEN 0 {vdd}
VARM ARM 0 {vdd}
VRST RST 0 0
VEN xdet.en 0 {vdd}

* PRE-CHARGER FOR THE BIAS, AND THE DETECTOR
XPRE VDD 0 VDEC CHG IB BRDY RST quesar_precharge
XDET VDD 0 VDEC VREF IB DETEN ARM BRDY CHG PCD quesar_xdet
CPCD PCD 0 10f
.nodeset v(XPRE.ng)=0.3 v(XPRE.nc)=0.6 v(XPRE.su)=0 v(XPRE.rdy)=1 v(BRDY)=1

.control
* CROSSING
* VDEC at which the sense inverter's input reaches its own switching level, where the
* self-biased load holds the amplifier's output at rest.
op
let low = v(VREFS) - 0.03
let high = v(VREFS) + 0.03
dc VS $&low $&high 0.1m
let half = v(VDD)[0] / 2
let vr = v(VREFS)[0]
let vcross = -1
meas dc vcross when v(xdet.sn)=$&half
if vcross < 0
  echo "Error: the detector does not cross within 30 mV of VREF"
else
  let offset_mv = (vcross - vr) * 1e3
  echo "crossing_offset_mv = $&offset_mv"
  alter VS dc = $&vcross
  ac dec 20 1k 10g
  let gain = abs(v(xdet.out)[0])
  set gain = "$&gain"
  echo "out_gain = $gain"

* NOISE
* The output noise over the amplifier's own bandwidth, referred to the input by its low-frequency
* gain. The crossing comes on a ramp of a few mV per ns, so this is an estimate.
  noise v(xdet.out) VS dec 20 1k 10g
  setplot noise2
  let noise_uv = onoise_total / $gain * 1e6
  echo "noise_estimate_uv = $&noise_uv"
end
.endc
.end
