* inverter delay into fixed loads

* The table script writes header_tt.spice beside this deck before it runs.
.include header_tt.spice
.param vdd=1.8

.subckt inv1 A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends inv1

.subckt inv2 A Y VDD VSS
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum
.ends inv2

* supply and input edge
Vdd vdd 0 {vdd}
Vin src 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.2n {vdd} 1.25n 0)
Rin src in 1k

* each device under test is driven by a copy of itself to get a real edge
XS1_1 in a1_1 vdd 0 inv1
XD1_1 a1_1 y1_1 vdd 0 inv1
C1_1 y1_1 0 1f
XS1_2 in a1_2 vdd 0 inv1
XD1_2 a1_2 y1_2 vdd 0 inv1
C1_2 y1_2 0 2f
XS1_5 in a1_5 vdd 0 inv1
XD1_5 a1_5 y1_5 vdd 0 inv1
C1_5 y1_5 0 5f
XS1_10 in a1_10 vdd 0 inv1
XD1_10 a1_10 y1_10 vdd 0 inv1
C1_10 y1_10 0 10f
XS1_20 in a1_20 vdd 0 inv1
XD1_20 a1_20 y1_20 vdd 0 inv1
C1_20 y1_20 0 20f

XS2_1 in a2_1 vdd 0 inv2
XD2_1 a2_1 y2_1 vdd 0 inv2
C2_1 y2_1 0 1f
XS2_2 in a2_2 vdd 0 inv2
XD2_2 a2_2 y2_2 vdd 0 inv2
C2_2 y2_2 0 2f
XS2_5 in a2_5 vdd 0 inv2
XD2_5 a2_5 y2_5 vdd 0 inv2
C2_5 y2_5 0 5f
XS2_10 in a2_10 vdd 0 inv2
XD2_10 a2_10 y2_10 vdd 0 inv2
C2_10 y2_10 0 10f
XS2_20 in a2_20 vdd 0 inv2
XD2_20 a2_20 y2_20 vdd 0 inv2
C2_20 y2_20 0 20f

.save v(a1_1) v(y1_1) v(a1_2) v(y1_2) v(a1_5) v(y1_5) v(a1_10) v(y1_10) v(a1_20) v(y1_20)
.save v(a2_1) v(y2_1) v(a2_2) v(y2_2) v(a2_5) v(y2_5) v(a2_10) v(y2_10) v(a2_20) v(y2_20)
.tran 1p 2.2n

* delay 50 to 50 and output transition 10 to 90, output rises first
.meas tran tplh_1_1 trig v(a1_1) val=0.9 fall=1 targ v(y1_1) val=0.9 rise=1
.meas tran tphl_1_1 trig v(a1_1) val=0.9 rise=1 targ v(y1_1) val=0.9 fall=1
.meas tran tr_1_1 trig v(y1_1) val=0.18 rise=1 targ v(y1_1) val=1.62 rise=1
.meas tran tf_1_1 trig v(y1_1) val=1.62 fall=1 targ v(y1_1) val=0.18 fall=1
.meas tran tplh_1_2 trig v(a1_2) val=0.9 fall=1 targ v(y1_2) val=0.9 rise=1
.meas tran tphl_1_2 trig v(a1_2) val=0.9 rise=1 targ v(y1_2) val=0.9 fall=1
.meas tran tr_1_2 trig v(y1_2) val=0.18 rise=1 targ v(y1_2) val=1.62 rise=1
.meas tran tf_1_2 trig v(y1_2) val=1.62 fall=1 targ v(y1_2) val=0.18 fall=1
.meas tran tplh_1_5 trig v(a1_5) val=0.9 fall=1 targ v(y1_5) val=0.9 rise=1
.meas tran tphl_1_5 trig v(a1_5) val=0.9 rise=1 targ v(y1_5) val=0.9 fall=1
.meas tran tr_1_5 trig v(y1_5) val=0.18 rise=1 targ v(y1_5) val=1.62 rise=1
.meas tran tf_1_5 trig v(y1_5) val=1.62 fall=1 targ v(y1_5) val=0.18 fall=1
.meas tran tplh_1_10 trig v(a1_10) val=0.9 fall=1 targ v(y1_10) val=0.9 rise=1
.meas tran tphl_1_10 trig v(a1_10) val=0.9 rise=1 targ v(y1_10) val=0.9 fall=1
.meas tran tr_1_10 trig v(y1_10) val=0.18 rise=1 targ v(y1_10) val=1.62 rise=1
.meas tran tf_1_10 trig v(y1_10) val=1.62 fall=1 targ v(y1_10) val=0.18 fall=1
.meas tran tplh_1_20 trig v(a1_20) val=0.9 fall=1 targ v(y1_20) val=0.9 rise=1
.meas tran tphl_1_20 trig v(a1_20) val=0.9 rise=1 targ v(y1_20) val=0.9 fall=1
.meas tran tr_1_20 trig v(y1_20) val=0.18 rise=1 targ v(y1_20) val=1.62 rise=1
.meas tran tf_1_20 trig v(y1_20) val=1.62 fall=1 targ v(y1_20) val=0.18 fall=1

.meas tran tplh_2_1 trig v(a2_1) val=0.9 fall=1 targ v(y2_1) val=0.9 rise=1
.meas tran tphl_2_1 trig v(a2_1) val=0.9 rise=1 targ v(y2_1) val=0.9 fall=1
.meas tran tr_2_1 trig v(y2_1) val=0.18 rise=1 targ v(y2_1) val=1.62 rise=1
.meas tran tf_2_1 trig v(y2_1) val=1.62 fall=1 targ v(y2_1) val=0.18 fall=1
.meas tran tplh_2_2 trig v(a2_2) val=0.9 fall=1 targ v(y2_2) val=0.9 rise=1
.meas tran tphl_2_2 trig v(a2_2) val=0.9 rise=1 targ v(y2_2) val=0.9 fall=1
.meas tran tr_2_2 trig v(y2_2) val=0.18 rise=1 targ v(y2_2) val=1.62 rise=1
.meas tran tf_2_2 trig v(y2_2) val=1.62 fall=1 targ v(y2_2) val=0.18 fall=1
.meas tran tplh_2_5 trig v(a2_5) val=0.9 fall=1 targ v(y2_5) val=0.9 rise=1
.meas tran tphl_2_5 trig v(a2_5) val=0.9 rise=1 targ v(y2_5) val=0.9 fall=1
.meas tran tr_2_5 trig v(y2_5) val=0.18 rise=1 targ v(y2_5) val=1.62 rise=1
.meas tran tf_2_5 trig v(y2_5) val=1.62 fall=1 targ v(y2_5) val=0.18 fall=1
.meas tran tplh_2_10 trig v(a2_10) val=0.9 fall=1 targ v(y2_10) val=0.9 rise=1
.meas tran tphl_2_10 trig v(a2_10) val=0.9 rise=1 targ v(y2_10) val=0.9 fall=1
.meas tran tr_2_10 trig v(y2_10) val=0.18 rise=1 targ v(y2_10) val=1.62 rise=1
.meas tran tf_2_10 trig v(y2_10) val=1.62 fall=1 targ v(y2_10) val=0.18 fall=1
.meas tran tplh_2_20 trig v(a2_20) val=0.9 fall=1 targ v(y2_20) val=0.9 rise=1
.meas tran tphl_2_20 trig v(a2_20) val=0.9 rise=1 targ v(y2_20) val=0.9 fall=1
.meas tran tr_2_20 trig v(y2_20) val=0.18 rise=1 targ v(y2_20) val=1.62 rise=1
.meas tran tf_2_20 trig v(y2_20) val=1.62 fall=1 targ v(y2_20) val=0.18 fall=1

.end
