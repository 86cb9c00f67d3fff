quesar comparator trip point with the clock running, drawn comparator, one mismatch sample per run
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}

* CLOCK through a kit inverter
* Five decisions per trial, at the conversion rate of 32 MHz.
VCK sck 0 pulse({vdd} 0 15.625n 100p 100p 15.525n 31.25n)
XICK clkc sck vdd 0 sg13g2_inv_1
CWCK clkc 0 5f

* TOP PLATES
* Each 0.6 pF plate is fed through 1 Mohm, so it holds its charge through a decision and takes
* the kickback as a DAC plate does, while the source sets its level over many cycles. The
* operating point starts both plates at their source values.
VCM cm 0 0.62
VDP srcp cm 0
VDN srcn cm 0
RP srcp inp 1meg
RN srcn inn 1meg
CTP inp 0 0.6p
CTN inn 0 0.6p

XDUT inp inn clkc outp outn vdd 0 quesar_comp
COP outp 0 10f
CON outn 0 10f
.ic v(outp)=0

.control
save v(vdd) v(outp)

* Every tran opens a new plot, so the search state is kept in const.
setplot const
let low = -20m
let high = 20m
let steps = 0

* BRACKET CHECK
alter vdp dc = 10m
alter vdn dc = -10m
tran 20p 160n 0 50p
set tplot = $curplot
let half = v(vdd)[0] / 2
meas tran upper find v(outp) at=155.625n
setplot const
let half = {$tplot}.half
let upper = {$tplot}.upper
destroy $tplot
alter vdp dc = -10m
alter vdn dc = 10m
tran 20p 160n 0 50p
set tplot = $curplot
meas tran lower find v(outp) at=155.625n
setplot const
let lower = {$tplot}.lower
destroy $tplot
let bracket = (upper gt half) & (lower lt half)

* BISECTION
* The fifth decision of each trial is read, after four that set the latch and plates in their
* running state. Eleven steps resolve 20 uV.
if bracket
  while steps < 11
    let guess = (low + high) / 2
    let plus = guess / 2
    let minus = -guess / 2
    alter vdp dc = $&plus
    alter vdn dc = $&minus
    tran 20p 160n 0 50p
    set tplot = $curplot
    meas tran decision find v(outp) at=155.625n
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
