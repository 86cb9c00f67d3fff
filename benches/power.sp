quesar total power at tt: the whole ADC with its logic as kit cells at transistor level
.include $ROOT/build/logic/quesar_ctrl.spice
.include $ROOT/cells/quesar_adc.spice

* SUPPLIES AND REFERENCE
* analog and logic supplies are fed apart so that the logic's share can be printed
* both ramp from 0 V, so that the run starts from all nodes at 0 V (uic)
VDD VDD 0 pwl(0 0 0.3u {vdd})
VDDD VDDD 0 pwl(0 0 0.3u {vdd})
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k

* INPUT
* a held input near a quarter of full scale, through the bench's source impedance
VIP IP 0 0.70
VIN IN 0 0.50
RIP IP VINP 100
RIN IN VINN 100

* CLOCK AND RESET through kit buffers
* Reset is held for 0.5 us after the supplies are up: the power of interest comes after it, and
* start-up has a bench of its own.
VCLK CLKS 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
VRST RSTS 0 pwl(0 0 0.8u 0 0.80005u {vdd})
XBCLK CLK CLKS VDD 0 sg13g2_buf_4
XBRST RST_N RSTS VDD 0 sg13g2_buf_1
XBMODE COMP_OFF 0 VDD 0 sg13g2_buf_1

* ADC
XADC VDD VDDD 0 VREF VINP VINN CLK RST_N COMP_OFF PCD DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DRDY quesar_adc
CLDOUT9 DOUT9 0 10f
CLDOUT8 DOUT8 0 10f
CLDOUT7 DOUT7 0 10f
CLDOUT6 DOUT6 0 10f
CLDOUT5 DOUT5 0 10f
CLDOUT4 DOUT4 0 10f
CLDOUT3 DOUT3 0 10f
CLDOUT2 DOUT2 0 10f
CLDOUT1 DOUT1 0 10f
CLDOUT0 DOUT0 0 10f
CLDRDY DRDY 0 10f
CLPCD PCD 0 10f

.control
save i(VDD) i(VDDD) v(xadc.trk) v(xadc.dx7) v(xadc.dx6) v(xadc.dx5) v(xadc.dx4) v(xadc.dx3) v(xadc.dx2) v(xadc.dx1) v(xadc.dx0) v(xadc.dy7) v(xadc.dy6) v(xadc.dy5) v(xadc.dy4) v(xadc.dy3) v(xadc.dy2) v(xadc.dy1) v(xadc.dy0) v(xadc.mx1) v(xadc.mx0) v(xadc.my1) v(xadc.my0) v(xadc.ax5) v(xadc.ax4) v(xadc.ax3) v(xadc.ax2) v(xadc.ax1) v(xadc.ax0) v(xadc.ay5) v(xadc.ay4) v(xadc.ay3) v(xadc.ay2) v(xadc.ay1) v(xadc.ay0)
tran 1n 3.95u uic
wrdata power.txt i(VDD) i(VDDD) v(xadc.trk) v(xadc.dx7) v(xadc.dx6) v(xadc.dx5) v(xadc.dx4) v(xadc.dx3) v(xadc.dx2) v(xadc.dx1) v(xadc.dx0) v(xadc.dy7) v(xadc.dy6) v(xadc.dy5) v(xadc.dy4) v(xadc.dy3) v(xadc.dy2) v(xadc.dy1) v(xadc.dy0) v(xadc.mx1) v(xadc.mx0) v(xadc.my1) v(xadc.my0) v(xadc.ax5) v(xadc.ax4) v(xadc.ax3) v(xadc.ax2) v(xadc.ax1) v(xadc.ax0) v(xadc.ay5) v(xadc.ay4) v(xadc.ay3) v(xadc.ay2) v(xadc.ay1) v(xadc.ay0)
.endc
.end
