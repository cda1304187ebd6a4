glasense long clock low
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
VCLK clk_src 0 pwl(0 0 2.500n 0 2.550n {vdd} 5.000n {vdd} 5.050n 0 7.500n 0 7.550n {vdd} 10.000n {vdd} 10.050n 0 12.500n 0 12.550n {vdd} 15.000n {vdd} 15.050n 0 10017.500n 0 10017.550n {vdd} 10020.000n {vdd} 10020.050n 0 10022.500n 0 10022.550n {vdd} 10025.000n {vdd} 10025.050n 0)
RCLK clk_src clk 1k
VRD rd_src 0 pwl(0.000n {0*vdd} 5.500n {0*vdd} 5.550n {1*vdd})
RRD rd_src rd 1k
VWR wr_src 0 pwl(0.000n {0*vdd})
RWR wr_src wr 1k
VD d_src 0 pwl(0.000n {0*vdd})
RD d_src d 1k
VTM tm_src 0 pwl(0.000n {1*vdd})
RTM tm_src tm 1k
VSIGN sign_src 0 pwl(0.000n {0*vdd} 10.500n {0*vdd} 10.550n {1*vdd} 10015.500n {1*vdd} 10015.550n {0*vdd} 10020.500n {0*vdd} 10020.550n {1*vdd})
RSIGN sign_src sign 1k
VMAG0 mag0_src 0 pwl(0.000n {0*vdd} 5.500n {0*vdd} 5.550n {1*vdd})
RMAG0 mag0_src mag0 1k
VMAG1 mag1_src 0 pwl(0.000n {0*vdd} 5.500n {0*vdd} 5.550n {1*vdd})
RMAG1 mag1_src mag1 1k
VMAG2 mag2_src 0 pwl(0.000n {0*vdd} 5.500n {0*vdd} 5.550n {1*vdd})
RMAG2 mag2_src mag2 1k
VMAG3 mag3_src 0 pwl(0.000n {0*vdd} 5.500n {0*vdd} 5.550n {1*vdd})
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

.param inj=0.0915
.tran 100p 10026.000n
.save v(dout) v(xcol.xcore.xsa_gl) v(xcol.xcore.xsa_gr)

.control
run
let errors = 0
meas tran out find v(dout) at=10.300n
if out < vdd_c/2
  let errors = errors + 1
  echo "error: the read of code +15 gave DOUT $&out V"
end
meas tran out find v(dout) at=10015.300n
if out > vdd_c/2
  let errors = errors + 1
  echo "error: the read of code -15 gave DOUT $&out V"
end
meas tran out find v(dout) at=10020.300n
if out < vdd_c/2
  let errors = errors + 1
  echo "error: the read of code +15 gave DOUT $&out V"
end
meas tran out find v(dout) at=10025.300n
if out > vdd_c/2
  let errors = errors + 1
  echo "error: the read of code -15 gave DOUT $&out V"
end
meas tran gl_end find v(xcol.xcore.xsa_gl) at=10017.400n
meas tran gr_end find v(xcol.xcore.xsa_gr) at=10017.400n
echo "gate_left_v = $&gl_end"
echo "gate_right_v = $&gr_end"
echo "errors = $&errors"
.endc
.end
