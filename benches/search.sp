glasense margin search on the column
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
VCLK clk_src 0 pwl(0 0 2.500n 0 2.550n {vdd} 5.000n {vdd} 5.050n 0 7.500n 0 7.550n {vdd} 10.000n {vdd} 10.050n 0 12.500n 0 12.550n {vdd} 15.000n {vdd} 15.050n 0 17.500n 0 17.550n {vdd} 20.000n {vdd} 20.050n 0 22.500n 0 22.550n {vdd} 25.000n {vdd} 25.050n 0 27.500n 0 27.550n {vdd} 30.000n {vdd} 30.050n 0 32.500n 0 32.550n {vdd} 35.000n {vdd} 35.050n 0 37.500n 0 37.550n {vdd} 40.000n {vdd} 40.050n 0 42.500n 0 42.550n {vdd} 45.000n {vdd} 45.050n 0 47.500n 0 47.550n {vdd} 50.000n {vdd} 50.050n 0 52.500n 0 52.550n {vdd} 55.000n {vdd} 55.050n 0 57.500n 0 57.550n {vdd} 60.000n {vdd} 60.050n 0 62.500n 0 62.550n {vdd} 65.000n {vdd} 65.050n 0 67.500n 0 67.550n {vdd} 70.000n {vdd} 70.050n 0 72.500n 0 72.550n {vdd} 75.000n {vdd} 75.050n 0 77.500n 0 77.550n {vdd} 80.000n {vdd} 80.050n 0 82.500n 0 82.550n {vdd} 85.000n {vdd} 85.050n 0 87.500n 0 87.550n {vdd} 90.000n {vdd} 90.050n 0 92.500n 0 92.550n {vdd} 95.000n {vdd} 95.050n 0 97.500n 0 97.550n {vdd} 100.000n {vdd} 100.050n 0)
RCLK clk_src clk 1k
RRD rd_src rd 1k
VWR wr_src 0 pwl(0.000n {0*vdd})
RWR wr_src wr 1k
VD d_src 0 pwl(0.000n {0*vdd})
RD d_src d 1k
RTM tm_src tm 1k
RSIGN sign_src sign 1k
RMAG0 mag0_src mag0 1k
RMAG1 mag1_src mag1 1k
RMAG2 mag2_src mag2 1k
RMAG3 mag3_src mag3 1k
VBYP byp_src 0 pwl(0.000n {0*vdd})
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

* reset from power-up, then one start
VRESET rst_n 0 pwl(0 0 17.500n 0 17.550n {vdd})
VSTART start 0 pwl(0 0 17.500n 0 17.550n {vdd} 22.500n {vdd} 22.550n 0)

* margin search, clocked at the fall of CLK
ALOGIC [clk rst_n start dout] [clk_logic rst_n_logic start_logic dout_logic] to_logic
ASEARCH [~clk_logic rst_n_logic start_logic dout_logic] [tm_logic rd_logic sign_logic mag3_logic mag2_logic mag1_logic mag0_logic done_logic flipped_logic flip_sign_logic flip_mag3_logic flip_mag2_logic flip_mag1_logic flip_mag0_logic] search
ACOLUMN [tm_logic rd_logic sign_logic mag3_logic mag2_logic mag1_logic mag0_logic] [tm_src rd_src sign_src mag3_src mag2_src mag1_src mag0_src] to_analog
ARESULT [done_logic flipped_logic flip_sign_logic flip_mag3_logic flip_mag2_logic flip_mag1_logic flip_mag0_logic] [done flipped flip_sign flip_mag3 flip_mag2 flip_mag1 flip_mag0] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
* The output delay lets the slowest input (TM at ff) settle 1.0 ns before the next rise, the least
* setup that the search's timing allows, so the run shows that the column accepts it.
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/search.vvp"] delay=1.3n

.param inj=0.0915
.tran 100p 100.0n
.save v(clk) v(dout) v(xcol.lat) v(xcol.bl) v(xcol.blb) v(tm) v(rd) v(sign) v(mag3) v(mag2) v(mag1) v(mag0)
.save v(done) v(flipped) v(flip_sign) v(flip_mag3) v(flip_mag2) v(flip_mag1) v(flip_mag0)
.save v(xcol.oc) v(xcol.xcore.xsa_gl) v(xcol.xcore.xsa_gr)

.control
run
let half = vdd_c/2
let gate_split = v(xcol.xcore.xsa_gl) - v(xcol.xcore.xsa_gr)
meas tran done_level find v(done) at=99.900n
if done_level < half
  echo "error: done did not rise within 100 ns"
  quit 1
end
meas tran done_at when v(done)=half rise=1
let setup_ns = 5.0
foreach net tm rd mag3 mag2 mag1 mag0
  meas tran settled when v($net)=0.95*vdd_c rise=1
  let margin = ceil((settled - 2.5e-9)/5.0e-9)*5.0 + 2.5 - settled*1e9
  if margin < setup_ns
    let setup_ns = margin
  end
end
let reads = 0
let late = 0
let cycle = 4
while cycle < 18
  let at = (cycle + 0.5)*5.0e-9
  let before_at = at - 1.0e-9
  let after_at = at + 2.4e-9
  foreach net tm rd sign mag3 mag2 mag1 mag0
    meas tran before find v($net) at=$&before_at
    meas tran after find v($net) at=$&after_at
    if abs(after - before) > 0.05*vdd_c
      let late = late + 1
      let at_ns = at*1e9
      echo "error: $net is still moving 1.0 ns before the rise at $&at_ns ns"
    end
  end
  meas tran level find v(rd) at=$&at
  if level > half and done_at > at
    let reads = reads + 1
    foreach net sign mag0 mag1 mag2 mag3
      meas tran level_$net find v($net) at=$&at
    end
    let sample_at = at + 7.4e-9
    meas tran dout_level find v(dout) at=$&sample_at
    let code = (1 - 2*(level_sign gt half))*((level_mag0 gt half) + 2*(level_mag1 gt half) + 4*(level_mag2 gt half) + 8*(level_mag3 gt half))
    let bit = dout_level gt half
    let from_at = at - 0.2e-9
    meas tran gates find gate_split when v(xcol.oc)=half fall=1 from=$&from_at
    let at_ns = at*1e9
    let gates_mv = gates*1000
    echo "read $&reads at $&at_ns ns: code $&code, DOUT $&bit, GL - GR at release $&gates_mv mV"
  end
  let cycle = cycle + 1
end
foreach net flipped flip_sign flip_mag0 flip_mag1 flip_mag2 flip_mag3
  meas tran level_$net find v($net) at=99.900n
end
let flip_code = (1 - 2*(level_flip_sign gt half))*((level_flip_mag0 gt half) + 2*(level_flip_mag1 gt half) + 4*(level_flip_mag2 gt half) + 8*(level_flip_mag3 gt half))
let flipped = level_flipped gt half
let done_ns = done_at*1e9
if late > 0
  echo "error: $&late inputs settled late"
  quit 1
end
echo "setup_ns = $&setup_ns"
echo "done_ns = $&done_ns"
echo "reads = $&reads"
echo "flipped = $&flipped"
echo "flip_code = $&flip_code"
.endc
.end
