sg13_lv inverter delay into a capacitive load, Wp = 2 Wn, L = 0.13 um
.option method=gear reltol=1e-4

VS vdd 0 {vdd}
VIN in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)

* INVERTERS
* one finger each, 0.34 um of diffusion on either side
* a name gives Wn in um and the load in fF (w0p3_c10 is 0.3 um into 10 fF)
XN_w0p3_c10 o_w0p3_c10 in 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP_w0p3_c10 o_w0p3_c10 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
CL_w0p3_c10 o_w0p3_c10 0 10f
XN_w0p3_c30 o_w0p3_c30 in 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP_w0p3_c30 o_w0p3_c30 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
CL_w0p3_c30 o_w0p3_c30 0 30f
XN_w0p3_c100 o_w0p3_c100 in 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP_w0p3_c100 o_w0p3_c100 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
CL_w0p3_c100 o_w0p3_c100 0 100f
XN_w0p3_c300 o_w0p3_c300 in 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP_w0p3_c300 o_w0p3_c300 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
CL_w0p3_c300 o_w0p3_c300 0 300f
XN_w0p6_c10 o_w0p6_c10 in 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP_w0p6_c10 o_w0p6_c10 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
CL_w0p6_c10 o_w0p6_c10 0 10f
XN_w0p6_c30 o_w0p6_c30 in 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP_w0p6_c30 o_w0p6_c30 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
CL_w0p6_c30 o_w0p6_c30 0 30f
XN_w0p6_c100 o_w0p6_c100 in 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP_w0p6_c100 o_w0p6_c100 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
CL_w0p6_c100 o_w0p6_c100 0 100f
XN_w0p6_c300 o_w0p6_c300 in 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XP_w0p6_c300 o_w0p6_c300 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
CL_w0p6_c300 o_w0p6_c300 0 300f
XN_w1p2_c10 o_w1p2_c10 in 0 0 sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XP_w1p2_c10 o_w1p2_c10 in vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
CL_w1p2_c10 o_w1p2_c10 0 10f
XN_w1p2_c30 o_w1p2_c30 in 0 0 sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XP_w1p2_c30 o_w1p2_c30 in vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
CL_w1p2_c30 o_w1p2_c30 0 30f
XN_w1p2_c100 o_w1p2_c100 in 0 0 sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XP_w1p2_c100 o_w1p2_c100 in vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
CL_w1p2_c100 o_w1p2_c100 0 100f
XN_w1p2_c300 o_w1p2_c300 in 0 0 sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XP_w1p2_c300 o_w1p2_c300 in vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
CL_w1p2_c300 o_w1p2_c300 0 300f
XN_w2p4_c10 o_w2p4_c10 in 0 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XP_w2p4_c10 o_w2p4_c10 in vdd vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
CL_w2p4_c10 o_w2p4_c10 0 10f
XN_w2p4_c30 o_w2p4_c30 in 0 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XP_w2p4_c30 o_w2p4_c30 in vdd vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
CL_w2p4_c30 o_w2p4_c30 0 30f
XN_w2p4_c100 o_w2p4_c100 in 0 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XP_w2p4_c100 o_w2p4_c100 in vdd vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
CL_w2p4_c100 o_w2p4_c100 0 100f
XN_w2p4_c300 o_w2p4_c300 in 0 0 sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XP_w2p4_c300 o_w2p4_c300 in vdd vdd sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
CL_w2p4_c300 o_w2p4_c300 0 300f
XN_w4p8_c10 o_w4p8_c10 in 0 0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
XP_w4p8_c10 o_w4p8_c10 in vdd vdd sg13_lv_pmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
CL_w4p8_c10 o_w4p8_c10 0 10f
XN_w4p8_c30 o_w4p8_c30 in 0 0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
XP_w4p8_c30 o_w4p8_c30 in vdd vdd sg13_lv_pmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
CL_w4p8_c30 o_w4p8_c30 0 30f
XN_w4p8_c100 o_w4p8_c100 in 0 0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
XP_w4p8_c100 o_w4p8_c100 in vdd vdd sg13_lv_pmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
CL_w4p8_c100 o_w4p8_c100 0 100f
XN_w4p8_c300 o_w4p8_c300 in 0 0 sg13_lv_nmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u
XP_w4p8_c300 o_w4p8_c300 in vdd vdd sg13_lv_pmos w=9.6u l=0.13u as=3.264p ad=3.264p ps=19.88u pd=19.88u
CL_w4p8_c300 o_w4p8_c300 0 300f

.control
tran 2p 12n
let half = v(vdd)[0] / 2

* MEASURES
* a failed measure leaves its vector undefined, so the line that scales it stops the run
meas tran tf_w0p3_c10 trig v(in) val=$&half rise=1 targ v(o_w0p3_c10) val=$&half fall=1
meas tran tr_w0p3_c10 trig v(in) val=$&half fall=1 targ v(o_w0p3_c10) val=$&half rise=1
meas tran tf_w0p3_c30 trig v(in) val=$&half rise=1 targ v(o_w0p3_c30) val=$&half fall=1
meas tran tr_w0p3_c30 trig v(in) val=$&half fall=1 targ v(o_w0p3_c30) val=$&half rise=1
meas tran tf_w0p3_c100 trig v(in) val=$&half rise=1 targ v(o_w0p3_c100) val=$&half fall=1
meas tran tr_w0p3_c100 trig v(in) val=$&half fall=1 targ v(o_w0p3_c100) val=$&half rise=1
meas tran tf_w0p3_c300 trig v(in) val=$&half rise=1 targ v(o_w0p3_c300) val=$&half fall=1
meas tran tr_w0p3_c300 trig v(in) val=$&half fall=1 targ v(o_w0p3_c300) val=$&half rise=1
meas tran tf_w0p6_c10 trig v(in) val=$&half rise=1 targ v(o_w0p6_c10) val=$&half fall=1
meas tran tr_w0p6_c10 trig v(in) val=$&half fall=1 targ v(o_w0p6_c10) val=$&half rise=1
meas tran tf_w0p6_c30 trig v(in) val=$&half rise=1 targ v(o_w0p6_c30) val=$&half fall=1
meas tran tr_w0p6_c30 trig v(in) val=$&half fall=1 targ v(o_w0p6_c30) val=$&half rise=1
meas tran tf_w0p6_c100 trig v(in) val=$&half rise=1 targ v(o_w0p6_c100) val=$&half fall=1
meas tran tr_w0p6_c100 trig v(in) val=$&half fall=1 targ v(o_w0p6_c100) val=$&half rise=1
meas tran tf_w0p6_c300 trig v(in) val=$&half rise=1 targ v(o_w0p6_c300) val=$&half fall=1
meas tran tr_w0p6_c300 trig v(in) val=$&half fall=1 targ v(o_w0p6_c300) val=$&half rise=1
meas tran tf_w1p2_c10 trig v(in) val=$&half rise=1 targ v(o_w1p2_c10) val=$&half fall=1
meas tran tr_w1p2_c10 trig v(in) val=$&half fall=1 targ v(o_w1p2_c10) val=$&half rise=1
meas tran tf_w1p2_c30 trig v(in) val=$&half rise=1 targ v(o_w1p2_c30) val=$&half fall=1
meas tran tr_w1p2_c30 trig v(in) val=$&half fall=1 targ v(o_w1p2_c30) val=$&half rise=1
meas tran tf_w1p2_c100 trig v(in) val=$&half rise=1 targ v(o_w1p2_c100) val=$&half fall=1
meas tran tr_w1p2_c100 trig v(in) val=$&half fall=1 targ v(o_w1p2_c100) val=$&half rise=1
meas tran tf_w1p2_c300 trig v(in) val=$&half rise=1 targ v(o_w1p2_c300) val=$&half fall=1
meas tran tr_w1p2_c300 trig v(in) val=$&half fall=1 targ v(o_w1p2_c300) val=$&half rise=1
meas tran tf_w2p4_c10 trig v(in) val=$&half rise=1 targ v(o_w2p4_c10) val=$&half fall=1
meas tran tr_w2p4_c10 trig v(in) val=$&half fall=1 targ v(o_w2p4_c10) val=$&half rise=1
meas tran tf_w2p4_c30 trig v(in) val=$&half rise=1 targ v(o_w2p4_c30) val=$&half fall=1
meas tran tr_w2p4_c30 trig v(in) val=$&half fall=1 targ v(o_w2p4_c30) val=$&half rise=1
meas tran tf_w2p4_c100 trig v(in) val=$&half rise=1 targ v(o_w2p4_c100) val=$&half fall=1
meas tran tr_w2p4_c100 trig v(in) val=$&half fall=1 targ v(o_w2p4_c100) val=$&half rise=1
meas tran tf_w2p4_c300 trig v(in) val=$&half rise=1 targ v(o_w2p4_c300) val=$&half fall=1
meas tran tr_w2p4_c300 trig v(in) val=$&half fall=1 targ v(o_w2p4_c300) val=$&half rise=1
meas tran tf_w4p8_c10 trig v(in) val=$&half rise=1 targ v(o_w4p8_c10) val=$&half fall=1
meas tran tr_w4p8_c10 trig v(in) val=$&half fall=1 targ v(o_w4p8_c10) val=$&half rise=1
meas tran tf_w4p8_c30 trig v(in) val=$&half rise=1 targ v(o_w4p8_c30) val=$&half fall=1
meas tran tr_w4p8_c30 trig v(in) val=$&half fall=1 targ v(o_w4p8_c30) val=$&half rise=1
meas tran tf_w4p8_c100 trig v(in) val=$&half rise=1 targ v(o_w4p8_c100) val=$&half fall=1
meas tran tr_w4p8_c100 trig v(in) val=$&half fall=1 targ v(o_w4p8_c100) val=$&half rise=1
meas tran tf_w4p8_c300 trig v(in) val=$&half rise=1 targ v(o_w4p8_c300) val=$&half fall=1
meas tran tr_w4p8_c300 trig v(in) val=$&half fall=1 targ v(o_w4p8_c300) val=$&half rise=1

* FIGURES
let fall_w0p3_c10_ps = tf_w0p3_c10 * 1e12
let rise_w0p3_c10_ps = tr_w0p3_c10 * 1e12
print fall_w0p3_c10_ps rise_w0p3_c10_ps
let fall_w0p3_c30_ps = tf_w0p3_c30 * 1e12
let rise_w0p3_c30_ps = tr_w0p3_c30 * 1e12
print fall_w0p3_c30_ps rise_w0p3_c30_ps
let fall_w0p3_c100_ps = tf_w0p3_c100 * 1e12
let rise_w0p3_c100_ps = tr_w0p3_c100 * 1e12
print fall_w0p3_c100_ps rise_w0p3_c100_ps
let fall_w0p3_c300_ps = tf_w0p3_c300 * 1e12
let rise_w0p3_c300_ps = tr_w0p3_c300 * 1e12
print fall_w0p3_c300_ps rise_w0p3_c300_ps
let fall_w0p6_c10_ps = tf_w0p6_c10 * 1e12
let rise_w0p6_c10_ps = tr_w0p6_c10 * 1e12
print fall_w0p6_c10_ps rise_w0p6_c10_ps
let fall_w0p6_c30_ps = tf_w0p6_c30 * 1e12
let rise_w0p6_c30_ps = tr_w0p6_c30 * 1e12
print fall_w0p6_c30_ps rise_w0p6_c30_ps
let fall_w0p6_c100_ps = tf_w0p6_c100 * 1e12
let rise_w0p6_c100_ps = tr_w0p6_c100 * 1e12
print fall_w0p6_c100_ps rise_w0p6_c100_ps
let fall_w0p6_c300_ps = tf_w0p6_c300 * 1e12
let rise_w0p6_c300_ps = tr_w0p6_c300 * 1e12
print fall_w0p6_c300_ps rise_w0p6_c300_ps
let fall_w1p2_c10_ps = tf_w1p2_c10 * 1e12
let rise_w1p2_c10_ps = tr_w1p2_c10 * 1e12
print fall_w1p2_c10_ps rise_w1p2_c10_ps
let fall_w1p2_c30_ps = tf_w1p2_c30 * 1e12
let rise_w1p2_c30_ps = tr_w1p2_c30 * 1e12
print fall_w1p2_c30_ps rise_w1p2_c30_ps
let fall_w1p2_c100_ps = tf_w1p2_c100 * 1e12
let rise_w1p2_c100_ps = tr_w1p2_c100 * 1e12
print fall_w1p2_c100_ps rise_w1p2_c100_ps
let fall_w1p2_c300_ps = tf_w1p2_c300 * 1e12
let rise_w1p2_c300_ps = tr_w1p2_c300 * 1e12
print fall_w1p2_c300_ps rise_w1p2_c300_ps
let fall_w2p4_c10_ps = tf_w2p4_c10 * 1e12
let rise_w2p4_c10_ps = tr_w2p4_c10 * 1e12
print fall_w2p4_c10_ps rise_w2p4_c10_ps
let fall_w2p4_c30_ps = tf_w2p4_c30 * 1e12
let rise_w2p4_c30_ps = tr_w2p4_c30 * 1e12
print fall_w2p4_c30_ps rise_w2p4_c30_ps
let fall_w2p4_c100_ps = tf_w2p4_c100 * 1e12
let rise_w2p4_c100_ps = tr_w2p4_c100 * 1e12
print fall_w2p4_c100_ps rise_w2p4_c100_ps
let fall_w2p4_c300_ps = tf_w2p4_c300 * 1e12
let rise_w2p4_c300_ps = tr_w2p4_c300 * 1e12
print fall_w2p4_c300_ps rise_w2p4_c300_ps
let fall_w4p8_c10_ps = tf_w4p8_c10 * 1e12
let rise_w4p8_c10_ps = tr_w4p8_c10 * 1e12
print fall_w4p8_c10_ps rise_w4p8_c10_ps
let fall_w4p8_c30_ps = tf_w4p8_c30 * 1e12
let rise_w4p8_c30_ps = tr_w4p8_c30 * 1e12
print fall_w4p8_c30_ps rise_w4p8_c30_ps
let fall_w4p8_c100_ps = tf_w4p8_c100 * 1e12
let rise_w4p8_c100_ps = tr_w4p8_c100 * 1e12
print fall_w4p8_c100_ps rise_w4p8_c100_ps
let fall_w4p8_c300_ps = tf_w4p8_c300 * 1e12
let rise_w4p8_c300_ps = tr_w4p8_c300 * 1e12
print fall_w4p8_c300_ps rise_w4p8_c300_ps
.endc
.end
