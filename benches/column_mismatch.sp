glasense column write and read on a mismatch sample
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
VCLK clk_src 0 pwl(0 0 2.500n 0 2.550n {vdd} 5.000n {vdd} 5.050n 0 7.500n 0 7.550n {vdd} 10.000n {vdd} 10.050n 0 12.500n 0 12.550n {vdd} 15.000n {vdd} 15.050n 0 17.500n 0 17.550n {vdd} 20.000n {vdd} 20.050n 0 22.500n 0 22.550n {vdd} 25.000n {vdd} 25.050n 0 27.500n 0 27.550n {vdd} 30.000n {vdd} 30.050n 0 32.500n 0 32.550n {vdd} 35.000n {vdd} 35.050n 0 37.500n 0 37.550n {vdd} 40.000n {vdd} 40.050n 0 42.500n 0 42.550n {vdd} 45.000n {vdd} 45.050n 0 47.500n 0 47.550n {vdd} 50.000n {vdd} 50.050n 0 52.500n 0 52.550n {vdd} 55.000n {vdd} 55.050n 0 57.500n 0 57.550n {vdd} 60.000n {vdd} 60.050n 0 62.500n 0 62.550n {vdd} 65.000n {vdd} 65.050n 0 67.500n 0 67.550n {vdd} 70.000n {vdd} 70.050n 0 72.500n 0 72.550n {vdd} 75.000n {vdd} 75.050n 0 77.500n 0 77.550n {vdd} 80.000n {vdd} 80.050n 0 82.500n 0 82.550n {vdd} 85.000n {vdd} 85.050n 0 87.500n 0 87.550n {vdd} 90.000n {vdd} 90.050n 0 92.500n 0 92.550n {vdd} 95.000n {vdd} 95.050n 0 97.500n 0 97.550n {vdd} 100.000n {vdd} 100.050n 0 102.500n 0 102.550n {vdd} 105.000n {vdd} 105.050n 0 107.500n 0 107.550n {vdd} 110.000n {vdd} 110.050n 0 112.500n 0 112.550n {vdd} 115.000n {vdd} 115.050n 0 117.500n 0 117.550n {vdd} 120.000n {vdd} 120.050n 0)
RCLK clk_src clk 1k
VRD rd_src 0 pwl(0.000n {0*vdd} 15.500n {0*vdd} 15.550n {1*vdd} 20.500n {1*vdd} 20.550n {0*vdd} 25.500n {0*vdd} 25.550n {1*vdd} 60.500n {1*vdd} 60.550n {0*vdd} 65.500n {0*vdd} 65.550n {1*vdd} 70.500n {1*vdd} 70.550n {0*vdd} 75.500n {0*vdd} 75.550n {1*vdd} 110.500n {1*vdd} 110.550n {0*vdd})
RRD rd_src rd 1k
VWR wr_src 0 pwl(0.000n {0*vdd} 10.500n {0*vdd} 10.550n {1*vdd} 15.500n {1*vdd} 15.550n {0*vdd} 20.500n {0*vdd} 20.550n {1*vdd} 25.500n {1*vdd} 25.550n {0*vdd} 60.500n {0*vdd} 60.550n {1*vdd} 65.500n {1*vdd} 65.550n {0*vdd} 70.500n {0*vdd} 70.550n {1*vdd} 75.500n {1*vdd} 75.550n {0*vdd})
RWR wr_src wr 1k
VD d_src 0 pwl(0.000n {0*vdd} 20.500n {0*vdd} 20.550n {1*vdd} 25.500n {1*vdd} 25.550n {0*vdd} 60.500n {0*vdd} 60.550n {1*vdd} 65.500n {1*vdd} 65.550n {0*vdd})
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
VRS0 rs0_src 0 pwl(0.000n {0*vdd} 10.500n {0*vdd} 10.550n {1*vdd} 20.500n {1*vdd} 20.550n {0*vdd} 30.500n {0*vdd} 30.550n {1*vdd} 35.500n {1*vdd} 35.550n {0*vdd} 40.500n {0*vdd} 40.550n {1*vdd} 50.500n {1*vdd} 50.550n {0*vdd} 60.500n {0*vdd} 60.550n {1*vdd} 70.500n {1*vdd} 70.550n {0*vdd} 80.500n {0*vdd} 80.550n {1*vdd} 85.500n {1*vdd} 85.550n {0*vdd} 90.500n {0*vdd} 90.550n {1*vdd} 100.500n {1*vdd} 100.550n {0*vdd})
RRS0 rs0_src rs0 1k
VRS1 rs1_src 0 pwl(0.000n {0*vdd} 20.500n {0*vdd} 20.550n {1*vdd} 30.500n {1*vdd} 30.550n {0*vdd} 35.500n {0*vdd} 35.550n {1*vdd} 40.500n {1*vdd} 40.550n {0*vdd} 50.500n {0*vdd} 50.550n {1*vdd} 60.500n {1*vdd} 60.550n {0*vdd} 70.500n {0*vdd} 70.550n {1*vdd} 80.500n {1*vdd} 80.550n {0*vdd} 85.500n {0*vdd} 85.550n {1*vdd} 90.500n {1*vdd} 90.550n {0*vdd} 100.500n {0*vdd} 100.550n {1*vdd} 110.500n {1*vdd} 110.550n {0*vdd})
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

.param inj=0
.tran 100p 120.0n
.save v(dout) v(xcol.bl) v(xcol.blb) v(xcol.lat)

.control
run
let errors = 0
let half = vdd_c/2
let least_split = vdd_c
let difference = v(xcol.bl)-v(xcol.blb)
meas tran dv find v(dout) at=27.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 0 expected 0 at 27.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=17.500n
let split = -split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=32.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 1 expected 1 at 32.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=27.500n
let split = split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=37.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 0 expected 0 at 37.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=32.500n
let split = -split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=42.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 1 expected 1 at 42.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=37.500n
let split = split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=47.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 0 expected 0 at 47.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=42.500n
let split = -split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=52.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 0 expected 0 at 52.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=47.500n
let split = -split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=57.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 1 expected 1 at 57.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=52.500n
let split = split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=67.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 1 expected 1 at 67.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=57.500n
let split = split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=77.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 0 expected 1 at 77.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=67.500n
let split = split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=82.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 1 expected 0 at 82.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=77.500n
let split = -split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=87.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 0 expected 1 at 87.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=82.500n
let split = split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=92.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 1 expected 0 at 92.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=87.500n
let split = -split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=97.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 0 expected 1 at 97.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=92.500n
let split = split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=102.600n
if dv < half
  let errors = errors + 1
  echo "read error: row 0 expected 1 at 102.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=97.500n
let split = split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=107.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 1 expected 0 at 107.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=102.500n
let split = -split
if split < least_split
  let least_split = split
end
meas tran dv find v(dout) at=117.600n
if dv > half
  let errors = errors + 1
  echo "read error: row 1 expected 0 at 117.600 ns"
end
meas tran split find difference when v(xcol.lat)=half rise=1 from=107.500n
let split = -split
if split < least_split
  let least_split = split
end
let least_split_at_lat_mv = least_split*1000
echo "errors = $&errors"
echo "least_split_at_lat_mv = $&least_split_at_lat_mv"
.endc
.end
