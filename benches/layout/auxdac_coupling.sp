quesar auxiliary DAC coupling of each value to a held top plate, extracted array alone

* SUPPLIES
VDD VDD 0 {vdd}
VDEC VDEC 0 {vref}
VTOP TOP 0 0.6

* CHARGE READ-OUT
* The current of each held source charges 1 fF, so that the charge is integrated by the same
* method as the array's own capacitors. A measure that integrates the sampled current lost up to
* 10 % of it on the 1 ns edges.
FQTOP 0 QTOP VTOP 1
CQTOP QTOP 0 1f
RQTOP QTOP 0 1e12
FQUNIT 0 QUNIT VSTEP 1
CQUNIT QUNIT 0 1f
RQUNIT QUNIT 0 1e12

* CONTROLS
* Tracking ends at 40 ns; then each A plate switches in turn, 20 ns apart, then each B plate.
VTRK TRK 0 pwl(0 {vdd} 40n {vdd} 41n 0)
VTRKB TRKB 0 pwl(0 0 40n 0 41n {vdd})
VAUXA0 AUXA0 0 pwl(0 0 60n 0 61n {vdd})
VAUXA1 AUXA1 0 pwl(0 0 80n 0 81n {vdd})
VAUXA2 AUXA2 0 pwl(0 0 100n 0 101n {vdd})
VAUXA3 AUXA3 0 pwl(0 0 120n 0 121n {vdd})
VAUXA4 AUXA4 0 pwl(0 0 140n 0 141n {vdd})
VAUXA5 AUXA5 0 pwl(0 0 160n 0 161n {vdd})
VAUXA6 AUXA6 0 pwl(0 0 180n 0 181n {vdd})
VAUXA7 AUXA7 0 pwl(0 0 200n 0 201n {vdd})
VAUXA8 AUXA8 0 pwl(0 0 220n 0 221n {vdd})
VAUXA9 AUXA9 0 pwl(0 0 240n 0 241n {vdd})
VAUXA10 AUXA10 0 pwl(0 0 260n 0 261n {vdd})
VAUXA11 AUXA11 0 pwl(0 0 280n 0 281n {vdd})
VAUXA12 AUXA12 0 pwl(0 0 300n 0 301n {vdd})
VAUXB0 AUXB0 0 pwl(0 0 340n 0 341n {vdd})
VAUXB1 AUXB1 0 pwl(0 0 360n 0 361n {vdd})
VAUXB2 AUXB2 0 pwl(0 0 380n 0 381n {vdd})
VAUXB3 AUXB3 0 pwl(0 0 400n 0 401n {vdd})
VAUXB4 AUXB4 0 pwl(0 0 420n 0 421n {vdd})
VAUXB5 AUXB5 0 pwl(0 0 440n 0 441n {vdd})
VAUXB6 AUXB6 0 pwl(0 0 460n 0 461n {vdd})
VAUXB7 AUXB7 0 pwl(0 0 480n 0 481n {vdd})
VAUXB8 AUXB8 0 pwl(0 0 500n 0 501n {vdd})
VAUXB9 AUXB9 0 pwl(0 0 520n 0 521n {vdd})
VAUXB10 AUXB10 0 pwl(0 0 540n 0 541n {vdd})
VAUXB11 AUXB11 0 pwl(0 0 560n 0 561n {vdd})
VAUXB12 AUXB12 0 pwl(0 0 580n 0 581n {vdd})

* ARRAY AND UNIT REFERENCE
XDUT TOP VDEC VDD 0 TRK TRKB AUXA12 AUXA11 AUXA10 AUXA9 AUXA8 AUXA7 AUXA6 AUXA5 AUXA4 AUXA3 AUXA2 AUXA1 AUXA0
+ AUXB12 AUXB11 AUXB10 AUXB9 AUXB8 AUXB7 AUXB6 AUXB5 AUXB4 AUXB3 AUXB2 AUXB1 AUXB0 quesar_auxdac
* One Cu between a stepped source and ground, for the charge of one unit at the same swing.
VSTEP STEP 0 pwl(0 0 620n 0 621n {vref})
XCU STEP 0 cap_cmim w=1.14u l=1.15u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(qtop) v(qunit) v(step) v(xdut.pa0) v(xdut.pa1) v(xdut.pa2) v(xdut.pa3) v(xdut.pa4) v(xdut.pa5) v(xdut.pa6) v(xdut.pa7) v(xdut.pa8) v(xdut.pa9) v(xdut.pa10) v(xdut.pa11) v(xdut.pa12) v(xdut.pb0) v(xdut.pb1) v(xdut.pb2) v(xdut.pb3) v(xdut.pb4) v(xdut.pb5) v(xdut.pb6) v(xdut.pb7) v(xdut.pb8) v(xdut.pb9) v(xdut.pb10) v(xdut.pb11) v(xdut.pb12)
tran 0.05n 640n
meas tran qu1 find v(qunit) at=618n
meas tran qu2 find v(qunit) at=635n
let qunit = (qu2 - qu1) * 1f
let unit = abs(qunit) / v(step)[length(v(step)) - 1]
let worst = 0
let worst_value = -1
let worst_schematic = 0
let worst_extracted = 0
let settle = 0
let schematic = vector(13)
let schematic[0] = 0.191
let schematic[1] = 0.262
let schematic[2] = 0.127
let schematic[3] = 0.403
let schematic[4] = 0.067
let schematic[5] = 0.245
let schematic[6] = 0.101
let schematic[7] = 0.32
let schematic[8] = 0.155
let schematic[9] = 0.149
let schematic[10] = 0.08
let schematic[11] = 0.141
let schematic[12] = 0.163

* Each step: the charge that reached TOP over 18 ns per volt of its plate, in Cu, and the time
* after the control edge from which the charge stays within a quarter LSB (1/16 Cu of coupling,
* since weight 4 is one Cu) of its final value.
let half = 0
while half < 2
  let j = 0
  while j < 13
    let t = 60n + 280n * half + 20n * j
    let ta = t - 2n
    let tb = t + 18n
    meas tran q1 find v(qtop) at=$&ta
    meas tran q2 find v(qtop) at=$&tb
    let q = (q2 - q1) * 1f
    if half = 0
      meas tran va find v(xdut.pa$&j) at=$&ta
      meas tran vb find v(xdut.pa$&j) at=$&tb
    else
      meas tran va find v(xdut.pb$&j) at=$&ta
      meas tran vb find v(xdut.pb$&j) at=$&tb
    end
    let coupling = abs(q) / abs(vb - va) / unit
    let deviation = coupling - schematic[j]
    let band = abs(vb - va) * unit / 16 / 1f
    if q2 > q1
      let level = q2 - band
    else
      let level = q2 + band
    end
    let ts = -1
    meas tran ts when v(qtop)=$&level td=$&t cross=1
    let took = (ts - t) * 1e9
    if ts < t
      let took = 1e3
    end
    if took > settle
      let settle = took
    end
    if half = 0
      echo "coupling_a$&j = $&coupling"
    else
      echo "coupling_b$&j = $&coupling"
    end
    if abs(deviation) > worst
      let worst = abs(deviation)
      let worst_value = j
      let worst_schematic = schematic[j]
      let worst_extracted = coupling
    end
    let j = j + 1
  end
  let half = half + 1
end
echo "settle_ns = $&settle"
let unit_ff = unit * 1e15
echo "unit_ff = $&unit_ff"
echo "worst_dev_cu = $&worst"
echo "worst_value = $&worst_value"
echo "worst_schematic_cu = $&worst_schematic"
echo "worst_extracted_cu = $&worst_extracted"
.endc
.end
