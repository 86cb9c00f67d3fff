quesar reservoir: VDEC at the sampling instant after three droops, for the model

* TIMING
* cycle 31 starts at 0 (DETEN), tracking at 31.25 ns, ARM at 62.5 ns, sampling at 656.25 ns
.param tcycle=31.25n
VDD VDD 0 {vdd}
VREFS VREFS 0 {vref}
RREF VREFS VREF 1k
VDETEN DETS 0 pwl(0 0 50p {vdd} {21*tcycle} {vdd} {21*tcycle+50p} 0)
VARM ARMS 0 pwl(0 0 {2*tcycle} 0 {2*tcycle+50p} {vdd} {21*tcycle} {vdd} {21*tcycle+50p} 0)
XBD DETEN DETS VDD 0 sg13g2_buf_1
XBA ARM ARMS VDD 0 sg13g2_buf_1
VTOP TOP 0 0.6

* RESERVOIR
* the DAC's A halves and monotonic plates load VDEC while tracking
.subckt reservoir VDEC VREF DETEN ARM TOP VDD PCD CHG
XPRE VDD 0 VDEC CHG IB BRDY 0 quesar_precharge
XDET VDD 0 VDEC VREF IB DETEN ARM BRDY CHG PCD quesar_xdet
XCDEC VDEC 0 quesar_cdec
XDACP TOP VDEC VDD 0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 quesar_cdac
XDACN TOP VDEC VDD 0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 quesar_cdac
XAUXP TOP VDEC VDD 0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 quesar_auxdac
XAUXN TOP VDEC VDD 0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 quesar_auxdac
CPCD PCD 0 10f
.ends reservoir

X0 V0 VREF DETEN ARM TOP VDD PCD0 CHG0 reservoir
X1 V1 VREF DETEN ARM TOP VDD PCD1 CHG1 reservoir
X2 V2 VREF DETEN ARM TOP VDD PCD2 CHG2 reservoir
.ic v(V0)={vref-0.025} v(V1)={vref-0.045} v(V2)=0

.control
save v(V0) v(V1) v(V2) v(PCD0) v(PCD1) v(PCD2) v(VREF) v(VDD)
tran 1n 700n
let half = v(VDD)[0] / 2
meas tran vdec_0 find v(V0) at=656.25e-9
meas tran pcd_0 when v(PCD0)=$&half rise=1
echo "vdec_0 = $&vdec_0"
let pcdns0 = pcd_0 * 1e9
echo "pcd_ns_0 = $&pcdns0"
meas tran vdec_1 find v(V1) at=656.25e-9
meas tran pcd_1 when v(PCD1)=$&half rise=1
echo "vdec_1 = $&vdec_1"
let pcdns1 = pcd_1 * 1e9
echo "pcd_ns_1 = $&pcdns1"
meas tran vdec_2 find v(V2) at=656.25e-9
echo "vdec_2 = $&vdec_2"
meas tran vref_node find v(VREF) at=656.25e-9
echo "vref_node = $&vref_node"
.endc
.end
