comparator input-referred noise estimate from .noise over the integration window
.include cells/quesar_comp.spice
.option method=gear reltol=1e-4

VDDC vddc 0 {vdd}
VDDK vddk 0 {vdd}
VCM vcm 0 0.62

* INTEGRATION PHASE
* The evaluating comparator is frozen early in its integration: the regeneration nodes are held
* at VDD and the integration nodes a quarter volt below it by zero-volt sources. The noise
* current of the input pair into those sources is read out through current-controlled sources,
* and .noise refers it to the input through the pair's own transconductance.
VAC inac vcm dc 0 ac 1
XNS inac vcm vddc nsp nsn vddc 0 quesar_comp
VXB xbias 0 {vdd - 0.25}
VX1 xns.x1 xbias 0
VX2 xns.x2 xbias 0
VY1 xns.y1 vddc 0
VY2 xns.y2 vddc 0
HX1 hx1 0 VX1 1
HX2 hx2 0 VX2 1
CNP nsp 0 10f
CNN nsn 0 10f

* RESET NOISE
* A copy held in reset shows the kT/C noise that the integration nodes keep when the reset
* switches open. It is divided by the integration gain like any other error at those nodes.
XRS vcm vcm 0 rsp rsn vddc 0 quesar_comp
CRP rsp 0 10f
CRN rsn 0 10f

* INTEGRATION TIME AND GAIN
* A second copy is clocked with 1 mV at its input to measure how long the integration lasts
* (CLKC rising to the regeneration nodes 10 % below VDD) and the gain it reaches.
VCK ckraw 0 pulse(0 {vdd} 2n 100p 100p 15.525n 31.25n)
XKN1 ckb ckraw 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XKP1 ckb ckraw vddk vddk sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XKN2 clkc ckb 0 0 sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XKP2 clkc ckb vddk vddk sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
CWK clkc 0 5f
VTP tip vcm 0.5m
VTN tin vcm -0.5m
XTR tip tin clkc trp trn vddc 0 quesar_comp
CTP trp 0 10f
CTN trn 0 10f

.control

* Every analysis opens a new plot: the noise runs of pass i leave their spectra in noise(4i+1)
* and their totals in noise(4i+4), and what carries over between passes is kept in const.
setplot const
let pass = 0
let worst = 0
let failures = 0
foreach cm 050 062 070
  setplot const
  let level = $cm / 100
  alter vcm dc = $&level
  noise v(hx1,hx2) vac dec 40 1meg 100g
  noise v(xrs.x1,xrs.x2) vac dec 20 1k 10t
  tran 5p 8n 0 20p
  set tplot = $curplot

  * INTEGRATION WINDOW
  let half = v(vddc)[0] / 2
  let low = 0.9 * v(vddc)[0]
  let ycm = (v(xtr.y1) + v(xtr.y2)) / 2
  let xdiff = v(xtr.x2) - v(xtr.x1)
  let tck = -1
  let tint_end = -1
  meas tran tck when v(clkc)=$&half rise=1
  meas tran tint_end when ycm=$&low fall=1
  let window_ok = (tck gt 0) & (tint_end gt tck)
  let xgain = 0
  if window_ok
    meas tran xgain find xdiff at=$&tint_end
  end
  setplot const
  let tint = {$tplot}.tint_end - {$tplot}.tck
  let gain = {$tplot}.xgain / 1m
  let window_ok = {$tplot}.window_ok
  let spectra = 4 * pass + 1
  let totals = 4 * pass + 4

  * INPUT NOISE OVER THE WINDOW
  setplot noise$&spectra
  let f = frequency
  let n = length(f)
  let arg = pi * f * tint
  let weight = (sin(arg) / arg) ^ 2
  let density = inoise_spectrum ^ 2 * weight
  let fa = f[1,n-1]
  let fb = f[0,n-2]
  let da = density[1,n-1]
  let db = density[0,n-2]
  let var_window = mean((da + db) / 2 * (fa - fb)) * (n - 1)
  let white = inoise_spectrum[n-1]
  setplot const
  let var_window = noise{$&spectra}.var_window
  let white_nv = noise{$&spectra}.white * 1e9
  let var_reset = noise{$&totals}.onoise_total ^ 2 / gain ^ 2

  let noise_window_uv = sqrt(var_window) * 1e6
  let noise_reset_uv = sqrt(var_reset) * 1e6
  let noise_uv = sqrt(var_window + var_reset) * 1e6
  let tint_ps = tint * 1e12
  if window_ok
    echo "integration_time_cm{$cm}_ps = $&tint_ps"
    echo "integration_gain_cm{$cm} = $&gain"
    echo "input_white_density_cm{$cm}_nv_rthz = $&white_nv"
    echo "noise_window_cm{$cm}_uv = $&noise_window_uv"
    echo "noise_reset_cm{$cm}_uv = $&noise_reset_uv"
    echo "noise_estimate_cm{$cm}_uv = $&noise_uv"
    if noise_uv > worst
      let worst = noise_uv
    end
  else
    let failures = failures + 1
  end
  destroy $tplot
  let pass = pass + 1
end
if failures = 0
  echo "noise_estimate_worst_uv = $&worst"
else
  echo "Error: integration window not found in $&failures passes, no noise estimate"
end
.endc
.end
