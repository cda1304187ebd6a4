glasense offset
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
VCLK clk_src 0 pwl(0 0 2.500n 0 2.550n {vdd} 5.000n {vdd} 5.050n 0 7.500n 0 7.550n {vdd} 10.000n {vdd} 10.050n 0 12.500n 0 12.550n {vdd} 15.000n {vdd} 15.050n 0)
RCLK clk_src clk 1k
VRD rd_unit 0 pwl(0.000n {0*vdd} 10.500n {0*vdd} 10.550n {1*vdd})
ERD rd_src rd_cell rd_unit 0 1
VRDCELL rd_cell 0 pwl(0.000n {0*vdd} 5.500n {0*vdd} 5.550n {1*vdd} 10.500n {1*vdd} 10.550n {0*vdd})
RRD rd_src rd 1k
VWR wr_src 0 pwl(0.000n {1*vdd} 5.500n {1*vdd} 5.550n {0*vdd})
RWR wr_src wr 1k
VD d_unit 0 pwl(0.000n {1*vdd} 5.500n {1*vdd} 5.550n {0*vdd})
ED d_src 0 d_unit 0 1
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
VBYP byp_unit 0 pwl(0.000n {0*vdd} 5.500n {0*vdd} 5.550n {1*vdd})
EBYP byp_set 0 byp_unit 0 1
VBYPU byp_src byp_set pwl(0 {vdd} 5.500n {vdd} 5.550n 0)
RBYP byp_src byp 1k
VRS0 rs0_src 0 pwl(0.000n {1*vdd} 10.500n {1*vdd} 10.550n {0*vdd})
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
VSPLU spl_unit 0 pwl(0 0 12.500n 0 12.510n 0.5 15.500n 0.5 15.510n 0)
ESPL spl_src 0 spl_unit 0 0
RSPL spl_src spl 1k
CSPL xcol.bl spl 1f
ESPLB splb_src 0 spl_unit 0 0
RSPLB splb_src splb 1k
CSPLB xcol.blb splb 1f

.param inj=0
.tran 25p 16.6n
.save v(dout) v(xcol.bl) v(xcol.blb) v(xcol.oc) v(xcol.pre_b) v(xcol.sae) v(spl) v(splb)

.control
* offset_mv is the split BL - BLB at which DOUT flips, so DOUT reads 1 above it
* results of each run live in its own plot, so the searches keep their state in const
* Every change between runs is made by alter rather than alterparam, because the reset
* that alterparam needs reloads the whole deck and cost half of each sample's time.
let half = vdd_c/2
let off_level = 0.7*vdd_c
let misses = 0
* search with BYP=0 after a read of 1, its first read with no split also placing the split
alter @ebyp[gain] = 0
alter @ed[gain] = 1
alter @erd[gain] = 1
let split_gain = 0
let split_gain_b = -split_gain
alter @espl[gain] = $&split_gain
alter @esplb[gain] = $&split_gain_b
run
meas tran precharge_off when v(xcol.pre_b)=off_level rise=1 from=12.300n
set precharge = $&precharge_off
meas tran out find v(dout) at=16.500n
meas tran cell find v(dout) at=11.500n
set level = $&out
set cell = $&cell
setplot const
let wrong_read = 0
if $cell < half
  let wrong_read = 1
  echo "error: row 0 read DOUT $cell V after a write of 1"
end
let onset = $precharge - 12.500e-9 + 0.0e-9
let split_on = onset + 12.500e-9
let split_up = onset + 12.510e-9
alter @vsplu[pwl] = [ 0 0 $&split_on 0 $&split_up 0.5 15.500n 0.5 15.510n 0 ]
let split_end = onset + 12.510e-9
let split_limit = $precharge + 0.0140e-9
if split_end > split_limit
  let misses = misses + 1
  echo "error: the split ends at $&split_end s, later than $&split_limit s"
end
* calibrate the split in an idle cycle, run only as far as its sample
alter @erd[gain] = 0
let split_gain = -1.0
let split_gain_b = -split_gain
alter @espl[gain] = $&split_gain
alter @esplb[gain] = $&split_gain_b
tran 25p 14.0n
let difference = v(xcol.bl)-v(xcol.blb)
meas tran cal find difference at=13.500n
set reversed = $&cal
let split_gain = 1.0
let split_gain_b = -split_gain
alter @espl[gain] = $&split_gain
alter @esplb[gain] = $&split_gain_b
tran 25p 14.0n
let difference = v(xcol.bl)-v(xcol.blb)
let applied = v(spl)-v(splb)
meas tran cal find difference at=13.500n
meas tran release when v(xcol.oc)=half fall=1 from=12.300n
meas tran step_start when applied=0.02 rise=1 from=12.300n
set split = $&cal
set released = $&release
set stepped = $&step_start
setplot const
if $stepped < $released
  let misses = misses + 1
  echo "error: the split starts at $stepped s, before release at $released s"
end
let gain = (($split) - ($reversed))/2.0
echo "calibration: $&gain volt of split per volt of step"
alter @erd[gain] = 1
let low = -0.08/gain
let high = 0.08/gain
if $level > half
  let high = 0
else
  let low = 0
end
let count = 1
while count < 9
  let middle = (low + high)/2
  let split_gain = middle
  let split_gain_b = -split_gain
  alter @espl[gain] = $&split_gain
  alter @esplb[gain] = $&split_gain_b
  run
  meas tran out find v(dout) at=16.500n
  set level = $&out
  setplot const
  if $level > half
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
end
let offset_after_one_mv = (low + high)/2*gain*1000
let offset_after_one_mv_given = 0
if misses > 0
  echo "error: the split is outside its window, so offset_after_one_mv is not given"
else
  if wrong_read > 0
    echo "error: row 0 did not read back the data written, so offset_after_one_mv is not given (its search ended at $&offset_after_one_mv mV)"
  else
    if abs(offset_after_one_mv) > 79.688
      echo "error: the offset_after_one_mv search ended at the edge of its span, +-80.0 mV"
    else
      echo "offset_after_one_mv = $&offset_after_one_mv"
      let offset_after_one_mv_given = 1
    end
  end
end
* try the interval found after a read of 1, widened by a step, with a read of 0 before the measured read
let interval_low = 2*low - high
let interval_high = 2*high - low
alter @ed[gain] = 0
let split_gain = interval_low
let split_gain_b = -split_gain
alter @espl[gain] = $&split_gain
alter @esplb[gain] = $&split_gain_b
run
meas tran out find v(dout) at=16.500n
meas tran cell find v(dout) at=11.500n
set level = $&out
set cell = $&cell
setplot const
let wrong_read = 0
if $cell > half
  let wrong_read = 1
  echo "error: row 0 read DOUT $cell V after a write of 0"
end
set below = $level
let wrong_below = wrong_read
let split_gain = interval_high
let split_gain_b = -split_gain
alter @espl[gain] = $&split_gain
alter @esplb[gain] = $&split_gain_b
run
meas tran out find v(dout) at=16.500n
meas tran cell find v(dout) at=11.500n
set level = $&out
set cell = $&cell
setplot const
let wrong_read = 0
if $cell > half
  let wrong_read = 1
  echo "error: row 0 read DOUT $cell V after a write of 0"
end
set above = $level
let wrong_read = wrong_read + wrong_below
if $below < half and $above > half and wrong_read < 0.5
  let offset_after_zero_mv = offset_after_one_mv
  let offset_after_zero_mv_given = offset_after_one_mv_given
  echo "after a read of 0 DOUT flips within a step of the interval found after a read of 1"
  if offset_after_zero_mv_given > 0
    echo "offset_after_zero_mv = $&offset_after_zero_mv"
  end
else
  * search with BYP=0 after a read of 0, its first read with no split
  let split_gain = 0
  let split_gain_b = -split_gain
  alter @espl[gain] = $&split_gain
  alter @esplb[gain] = $&split_gain_b
  run
  meas tran out find v(dout) at=16.500n
  meas tran cell find v(dout) at=11.500n
  set level = $&out
  set cell = $&cell
  setplot const
  let wrong_read = 0
  if $cell > half
    let wrong_read = 1
    echo "error: row 0 read DOUT $cell V after a write of 0"
  end
  let low = -0.08/gain
  let high = 0.08/gain
  if $level > half
    let high = 0
  else
    let low = 0
  end
  let count = 1
  while count < 9
    let middle = (low + high)/2
    let split_gain = middle
    let split_gain_b = -split_gain
    alter @espl[gain] = $&split_gain
    alter @esplb[gain] = $&split_gain_b
    run
    meas tran out find v(dout) at=16.500n
    set level = $&out
    setplot const
    if $level > half
      let high = middle
    else
      let low = middle
    end
    let count = count + 1
  end
  let offset_after_zero_mv = (low + high)/2*gain*1000
  let offset_after_zero_mv_given = 0
  if misses > 0
    echo "error: the split is outside its window, so offset_after_zero_mv is not given"
  else
    if wrong_read > 0
      echo "error: row 0 did not read back the data written, so offset_after_zero_mv is not given (its search ended at $&offset_after_zero_mv mV)"
    else
      if abs(offset_after_zero_mv) > 79.688
        echo "error: the offset_after_zero_mv search ended at the edge of its span, +-80.0 mV"
      else
        echo "offset_after_zero_mv = $&offset_after_zero_mv"
        let offset_after_zero_mv_given = 1
      end
    end
  end
end
* offset_mv is the one of the two flip points further from zero
let history_mv = offset_after_one_mv - offset_after_zero_mv
let offset_mv = offset_after_one_mv
if abs(offset_after_zero_mv) > abs(offset_after_one_mv)
  let offset_mv = offset_after_zero_mv
end
if offset_after_one_mv_given + offset_after_zero_mv_given < 2
  echo "error: the search after a read of 1 or of 0 gave no flip point, so offset_mv is not given"
else
  echo "history_mv = $&history_mv"
  echo "offset_mv = $&offset_mv"
end
* search with BYP=1 after a read of 1, its first read with no split also placing the split
alter @ebyp[gain] = 1
alter @ed[gain] = 1
let split_gain = 0
let split_gain_b = -split_gain
alter @espl[gain] = $&split_gain
alter @esplb[gain] = $&split_gain_b
run
meas tran precharge_off when v(xcol.pre_b)=off_level rise=1 from=12.300n
set precharge = $&precharge_off
meas tran out find v(dout) at=16.500n
meas tran cell find v(dout) at=11.500n
set level = $&out
set cell = $&cell
setplot const
let wrong_read = 0
if $cell < half
  let wrong_read = 1
  echo "error: row 0 read DOUT $cell V after a write of 1"
end
let onset = $precharge - 12.500e-9 + 0.0e-9
let split_on = onset + 12.500e-9
let split_up = onset + 12.510e-9
alter @vsplu[pwl] = [ 0 0 $&split_on 0 $&split_up 0.5 15.500n 0.5 15.510n 0 ]
let split_end = onset + 12.510e-9
let split_limit = $precharge + 0.0140e-9
if split_end > split_limit
  let misses = misses + 1
  echo "error: the split ends at $&split_end s, later than $&split_limit s"
end
let low = -0.1024/gain
let high = 0.1024/gain
if $level > half
  let high = 0
else
  let low = 0
end
let count = 1
while count < 6
  let middle = (low + high)/2
  let split_gain = middle
  let split_gain_b = -split_gain
  alter @espl[gain] = $&split_gain
  alter @esplb[gain] = $&split_gain_b
  run
  meas tran out find v(dout) at=16.500n
  set level = $&out
  setplot const
  if $level > half
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
end
let bypass_offset_mv = (low + high)/2*gain*1000
let bypass_offset_mv_given = 0
if misses > 0
  echo "error: the split is outside its window, so bypass_offset_mv is not given"
else
  if wrong_read > 0
    echo "error: row 0 did not read back the data written, so bypass_offset_mv is not given (its search ended at $&bypass_offset_mv mV)"
  else
    if abs(bypass_offset_mv) > 99.200
      echo "error: the bypass_offset_mv search ended at the edge of its span, +-102.4 mV"
    else
      echo "bypass_offset_mv = $&bypass_offset_mv"
      let bypass_offset_mv_given = 1
    end
  end
end
.endc
.end
