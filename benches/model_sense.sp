glasense sense delay for the model
.include $ROOT/cells/glasense_core.spice
.include $ROOT/cells/glasense_column.spice

* supplies, one a group, ramped from zero
VVDDA vdda 0 pwl(0 0 0.5n {vdd})
VVDDO vddo 0 pwl(0 0 0.5n {vdd})
VVDDW vddw 0 pwl(0 0 0.5n {vdd})
VVDDC vddc 0 pwl(0 0 0.5n {vdd})
VVDDM vddm 0 pwl(0 0 0.5n {vdd})
VVDDD vddd 0 pwl(0 0 0.5n {vdd})
VVDDI vddi 0 pwl(0 0 0.5n {vdd})

* clock and inputs through 1 kOhm
VCLK clk_src 0 pwl(0 0 2.500n 0 2.550n {vdd} 5.000n {vdd} 5.050n 0 7.500n 0 7.550n {vdd} 10.000n {vdd} 10.050n 0 12.500n 0 12.550n {vdd} 15.000n {vdd} 15.050n 0 17.500n 0 17.550n {vdd} 20.000n {vdd} 20.050n 0 22.500n 0 22.550n {vdd} 25.000n {vdd} 25.050n 0)
RCLK clk_src clk 1k
VRD rd_src 0 pwl(0.000n {0*read*vdd} 5.500n {0*read*vdd} 5.550n {1*read*vdd})
RRD rd_src rd 1k
VWR wr_src 0 pwl(0.000n {0*vdd})
RWR wr_src wr 1k
VD d_src 0 pwl(0.000n {0*vdd})
RD d_src d 1k
VTM tm_src 0 pwl(0.000n {0*vdd})
RTM tm_src tm 1k
VSIGN sign_src 0 pwl(0.000n {0*vdd})
RSIGN sign_src sign 1k
VMAG0 mag0_src 0 pwl(0.000n {0*vdd})
RMAG0 mag0_src mag0 1k
VMAG1 mag1_src 0 pwl(0.000n {0*vdd})
RMAG1 mag1_src mag1 1k
VMAG2 mag2_src 0 pwl(0.000n {0*vdd})
RMAG2 mag2_src mag2 1k
VMAG3 mag3_src 0 pwl(0.000n {0*vdd})
RMAG3 mag3_src mag3 1k
VBYP byp_set 0 pwl(0.000n {0*vdd})
VBYPU byp_src byp_set pwl(0 {vdd} 5.500n {vdd} 5.550n 0)
RBYP byp_src byp 1k
VRS0 rs0_src 0 pwl(0.000n {0*vdd})
RRS0 rs0_src rs0 1k
VRS1 rs1_src 0 pwl(0.000n {0*vdd})
RRS1 rs1_src rs1 1k
VRS2 rs2_src 0 pwl(0.000n {0*vdd})
RRS2 rs2_src rs2 1k
VRS3 rs3_src 0 pwl(0.000n {0*vdd})
RRS3 rs3_src rs3 1k
VRS4 rs4_src 0 pwl(0.000n {0*vdd})
RRS4 rs4_src rs4 1k
VRS5 rs5_src 0 pwl(0.000n {0*vdd})
RRS5 rs5_src rs5 1k
VRS6 rs6_src 0 pwl(0.000n {0*vdd})
RRS6 rs6_src rs6 1k
VRS7 rs7_src 0 pwl(0.000n {0*vdd})
RRS7 rs7_src rs7 1k
VRS8 rs8_src 0 pwl(0.000n {0*vdd})
RRS8 rs8_src rs8 1k
VRS9 rs9_src 0 pwl(0.000n {0*vdd})
RRS9 rs9_src rs9 1k
VRS10 rs10_src 0 pwl(0.000n {0*vdd})
RRS10 rs10_src rs10 1k
VRS11 rs11_src 0 pwl(0.000n {0*vdd})
RRS11 rs11_src rs11 1k
VRS12 rs12_src 0 pwl(0.000n {0*vdd})
RRS12 rs12_src rs12 1k
VRS13 rs13_src 0 pwl(0.000n {0*vdd})
RRS13 rs13_src rs13 1k
VRS14 rs14_src 0 pwl(0.000n {0*vdd})
RRS14 rs14_src rs14 1k
VRS15 rs15_src 0 pwl(0.000n {0*vdd})
RRS15 rs15_src rs15 1k
VINJ inj_src 0 {inj}
RINJ inj_src inj 200

* column
XCOL clk rd wr rs0 rs1 rs2 rs3 rs4 rs5 rs6 rs7 rs8 rs9 rs10 rs11 rs12 rs13 rs14 rs15 d dout tm sign mag0 mag1 mag2 mag3 inj byp
+ vdda vddo vddw vddc vddm vddd vddi 0 glasense_column

* next stage on DOUT
XLP dout_b dout vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLN dout_b dout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CLD dout 0 5f

.csparam vdd_c={vdd}
.options klu

* split through 1 fF on each bitline, stepped through 1 kOhm
VSPL spl_src 0 pwl(0 0 {7.500n+onset} 0 {7.510n+onset} {amplitude/2} 10.500n {amplitude/2} 10.510n 0 {12.500n+onset} 0 {12.510n+onset} {-amplitude/2} 15.500n {-amplitude/2} 15.510n 0 {17.500n+onset} 0 {17.510n+onset} {amplitude/2} 20.500n {amplitude/2} 20.510n 0 {22.500n+onset} 0 {22.510n+onset} {-amplitude/2} 25.500n {-amplitude/2} 25.510n 0)
RSPL spl_src spl 1k
CSPL xcol.bl spl 1f
VSPLB splb_src 0 pwl(0 0 {7.500n+onset} 0 {7.510n+onset} {-amplitude/2} 10.500n {-amplitude/2} 10.510n 0 {12.500n+onset} 0 {12.510n+onset} {amplitude/2} 15.500n {amplitude/2} 15.510n 0 {17.500n+onset} 0 {17.510n+onset} {-amplitude/2} 20.500n {-amplitude/2} 20.510n 0 {22.500n+onset} 0 {22.510n+onset} {amplitude/2} 25.500n {amplitude/2} 25.510n 0)
RSPLB splb_src splb 1k
CSPLB xcol.blb splb 1f

.param inj=0 amplitude=0 onset=0 read=1
.tran 20p 27.0n 17.000n
.save v(dout) v(xcol.oc) v(xcol.lat) v(xcol.bl) v(xcol.blb) v(xcol.pre_b) v(xcol.sae) v(xcol.xe_b) v(spl) v(splb) v(xcol.xcore.xsa_gl) v(xcol.xcore.xsa_gr)

.control
let half = vdd_c/2
let off_level = 0.7*vdd_c
let misses = 0
* time the split from a read with none
reset
tran 20p 9.0n
meas tran precharge_off when v(xcol.pre_b)=off_level rise=1 from=7.300n
set precharge = $&precharge_off
setplot const
let onset = $precharge - 7.500e-9 + 0.0e-9
alterparam onset=$&onset
let split_end = onset + 7.510e-9
let split_limit = $precharge + 0.0140e-9
if split_end > split_limit
  let misses = misses + 1
  echo "error: the split ends at $&split_end s, later than $&split_limit s"
end
* calibrate the split in an idle cycle
alterparam read=0
alterparam amplitude=1.0
reset
tran 20p 9.0n
let difference = v(xcol.bl)-v(xcol.blb)
let applied = v(spl)-v(splb)
meas tran cal find difference at=8.500n
meas tran release when v(xcol.oc)=half fall=1 from=7.300n
meas tran step_start when applied=0.02 rise=1 from=7.300n
set split = $&cal
set released = $&release
set stepped = $&step_start
setplot const
if $stepped < $released
  let misses = misses + 1
  echo "error: the split starts at $stepped s, before release at $released s"
end
let gain = $split/1.0
echo "calibration: $&gain volt of split per volt of step"
* read 30 mV of either sign, each after a read of the other
if misses > 0
  echo "error: the split is outside its window, so sense.raw is not written"
else
  let amplitude = 30e-3/gain
  alterparam amplitude=$&amplitude
  alterparam read=1
  reset
  run
  let oc = v(xcol.oc)
  let lat = v(xcol.lat)
  let bl = v(xcol.bl)
  let blb = v(xcol.blb)
  let sae = v(xcol.sae)
  let pre_b = v(xcol.pre_b)
  let gl = v(xcol.xcore.xsa_gl)
  let gr = v(xcol.xcore.xsa_gr)
  write sense.raw oc dout lat bl blb sae pre_b gl gr
end
.endc
.end
