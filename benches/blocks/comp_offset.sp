comparator input offset by bisection, one mismatch sample per seed
.include cells/quesar_comp.spice
.option method=gear reltol=1e-4

VDDC vddc 0 {vdd}
VDDK vddk 0 {vdd}

* CLOCK BUFFER
VCK ckraw 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
XKN1 ckb ckraw 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XKP1 ckb ckraw vddk vddk sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XKN2 clkc ckb 0 0 sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XKP2 clkc ckb vddk vddk sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
CWK clkc 0 5f

* TOP PLATES
VCM vcm 0 0.62
VDP vip vcm 0
VDN vin vcm 0
VSW swc 0 pulse(1 0 12n 100p 100p 1u 2u)
SP inp vip swc 0 benchsw
SN inn vin swc 0 benchsw
.model benchsw sw vt=0.5 vh=0.1 ron=50 roff=1e15
CTP inp 0 0.6p
CTN inn 0 0.6p

XDUT inp inn clkc outp outn vddc 0 quesar_comp
COP outp 0 10f
CON outn 0 10f
.ic v(outp)=0

.control
save v(vddc) v(outp)

* Every tran opens a new plot, so the search state is kept in const.
setplot const
let low = -20m
let high = 20m
let steps = 0

* BRACKET CHECK
alter vdp dc = 10m
alter vdn dc = -10m
tran 20p 30n 0 50p
set tplot = $curplot
let half = v(vddc)[0] / 2
meas tran upper find v(outp) at=29n
setplot const
let half = {$tplot}.half
let upper = {$tplot}.upper
destroy $tplot
alter vdp dc = -10m
alter vdn dc = 10m
tran 20p 30n 0 50p
set tplot = $curplot
meas tran lower find v(outp) at=29n
setplot const
let lower = {$tplot}.lower
destroy $tplot
let bracket = (upper gt half) & (lower lt half)

* BISECTION
if bracket
  while steps < 14
    let guess = (low + high) / 2
    let plus = guess / 2
    let minus = -guess / 2
    alter vdp dc = $&plus
    alter vdn dc = $&minus
    tran 20p 30n 0 50p
    set tplot = $curplot
    meas tran decision find v(outp) at=29n
    setplot const
    let decision = {$tplot}.decision
    if decision > half
      let high = guess
    else
      let low = guess
    end
    destroy $tplot
    let steps = steps + 1
  end
  let offset_mv = (low + high) / 2 * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "Error: the comparator does not flip between -20 mV and +20 mV"
end
.endc
.end
