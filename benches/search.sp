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
VCLK clk_src 0 pwl(0 0 2.500n 0 2.550n {vdd} 5.000n {vdd} 5.050n 0 7.500n 0 7.550n {vdd} 10.000n {vdd} 10.050n 0 12.500n 0 12.550n {vdd} 15.000n {vdd} 15.050n 0 17.500n 0 17.550n {vdd} 20.000n {vdd} 20.050n 0 22.500n 0 22.550n {vdd} 25.000n {vdd} 25.050n 0 27.500n 0 27.550n {vdd} 30.000n {vdd} 30.050n 0 32.500n 0 32.550n {vdd} 35.000n {vdd} 35.050n 0 37.500n 0 37.550n {vdd} 40.000n {vdd} 40.050n 0 42.500n 0 42.550n {vdd} 45.000n {vdd} 45.050n 0 47.500n 0 47.550n {vdd} 50.000n {vdd} 50.050n 0 52.500n 0 52.550n {vdd} 55.000n {vdd} 55.050n 0 57.500n 0 57.550n {vdd} 60.000n {vdd} 60.050n 0 62.500n 0 62.550n {vdd} 65.000n {vdd} 65.050n 0 67.500n 0 67.550n {vdd} 70.000n {vdd} 70.050n 0 72.500n 0 72.550n {vdd} 75.000n {vdd} 75.050n 0 77.500n 0 77.550n {vdd} 80.000n {vdd} 80.050n 0 82.500n 0 82.550n {vdd} 85.000n {vdd} 85.050n 0 87.500n 0 87.550n {vdd} 90.000n {vdd} 90.050n 0 92.500n 0 92.550n {vdd} 95.000n {vdd} 95.050n 0 97.500n 0 97.550n {vdd} 100.000n {vdd} 100.050n 0 102.500n 0 102.550n {vdd} 105.000n {vdd} 105.050n 0 107.500n 0 107.550n {vdd} 110.000n {vdd} 110.050n 0 112.500n 0 112.550n {vdd} 115.000n {vdd} 115.050n 0 117.500n 0 117.550n {vdd} 120.000n {vdd} 120.050n 0 122.500n 0 122.550n {vdd} 125.000n {vdd} 125.050n 0 127.500n 0 127.550n {vdd} 130.000n {vdd} 130.050n 0 132.500n 0 132.550n {vdd} 135.000n {vdd} 135.050n 0 137.500n 0 137.550n {vdd} 140.000n {vdd} 140.050n 0 142.500n 0 142.550n {vdd} 145.000n {vdd} 145.050n 0 147.500n 0 147.550n {vdd} 150.000n {vdd} 150.050n 0 152.500n 0 152.550n {vdd} 155.000n {vdd} 155.050n 0 157.500n 0 157.550n {vdd} 160.000n {vdd} 160.050n 0 162.500n 0 162.550n {vdd} 165.000n {vdd} 165.050n 0 167.500n 0 167.550n {vdd} 170.000n {vdd} 170.050n 0 172.500n 0 172.550n {vdd} 175.000n {vdd} 175.050n 0 177.500n 0 177.550n {vdd} 180.000n {vdd} 180.050n 0 182.500n 0 182.550n {vdd} 185.000n {vdd} 185.050n 0 187.500n 0 187.550n {vdd} 190.000n {vdd} 190.050n 0 192.500n 0 192.550n {vdd} 195.000n {vdd} 195.050n 0 197.500n 0 197.550n {vdd} 200.000n {vdd} 200.050n 0 202.500n 0 202.550n {vdd} 205.000n {vdd} 205.050n 0 207.500n 0 207.550n {vdd} 210.000n {vdd} 210.050n 0 212.500n 0 212.550n {vdd} 215.000n {vdd} 215.050n 0 217.500n 0 217.550n {vdd} 220.000n {vdd} 220.050n 0 222.500n 0 222.550n {vdd} 225.000n {vdd} 225.050n 0 227.500n 0 227.550n {vdd} 230.000n {vdd} 230.050n 0 232.500n 0 232.550n {vdd} 235.000n {vdd} 235.050n 0 237.500n 0 237.550n {vdd} 240.000n {vdd} 240.050n 0 242.500n 0 242.550n {vdd} 245.000n {vdd} 245.050n 0 247.500n 0 247.550n {vdd} 250.000n {vdd} 250.050n 0 252.500n 0 252.550n {vdd} 255.000n {vdd} 255.050n 0 257.500n 0 257.550n {vdd} 260.000n {vdd} 260.050n 0 262.500n 0 262.550n {vdd} 265.000n {vdd} 265.050n 0 267.500n 0 267.550n {vdd} 270.000n {vdd} 270.050n 0 272.500n 0 272.550n {vdd} 275.000n {vdd} 275.050n 0 277.500n 0 277.550n {vdd} 280.000n {vdd} 280.050n 0 282.500n 0 282.550n {vdd} 285.000n {vdd} 285.050n 0 287.500n 0 287.550n {vdd} 290.000n {vdd} 290.050n 0 292.500n 0 292.550n {vdd} 295.000n {vdd} 295.050n 0 297.500n 0 297.550n {vdd} 300.000n {vdd} 300.050n 0 302.500n 0 302.550n {vdd} 305.000n {vdd} 305.050n 0 307.500n 0 307.550n {vdd} 310.000n {vdd} 310.050n 0 312.500n 0 312.550n {vdd} 315.000n {vdd} 315.050n 0 317.500n 0 317.550n {vdd} 320.000n {vdd} 320.050n 0 322.500n 0 322.550n {vdd} 325.000n {vdd} 325.050n 0 327.500n 0 327.550n {vdd} 330.000n {vdd} 330.050n 0 332.500n 0 332.550n {vdd} 335.000n {vdd} 335.050n 0 337.500n 0 337.550n {vdd} 340.000n {vdd} 340.050n 0 342.500n 0 342.550n {vdd} 345.000n {vdd} 345.050n 0 347.500n 0 347.550n {vdd} 350.000n {vdd} 350.050n 0 352.500n 0 352.550n {vdd} 355.000n {vdd} 355.050n 0 357.500n 0 357.550n {vdd} 360.000n {vdd} 360.050n 0)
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

* reset from power-up, then one start
VRESET rst_n 0 pwl(0 0 17.500n 0 17.550n {vdd})
VSTART start 0 pwl(0 0 27.500n 0 27.550n {vdd} 32.500n {vdd} 32.550n 0)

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
.tran 100p 360.0n
.save v(clk) v(dout) v(xcol.lat) v(xcol.bl) v(xcol.blb) v(tm) v(rd) v(sign) v(mag3) v(mag2) v(mag1) v(mag0)
.save v(done) v(flipped) v(flip_sign) v(flip_mag3) v(flip_mag2) v(flip_mag1) v(flip_mag0)
.save v(xcol.oc) v(xcol.xcore.xsa_gl) v(xcol.xcore.xsa_gr)

.control
run
let half = vdd_c/2
let gate_split = v(xcol.xcore.xsa_gl) - v(xcol.xcore.xsa_gr)
meas tran done_level find v(done) at=359.900n
if done_level < half
  echo "error: done did not rise within 360 ns"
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
while cycle < 70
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
  meas tran level_$net find v($net) at=359.900n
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
