* glasense write driver
.subckt glasense_wrdrv D WE BL BLB VDD VSS

* data complement and true
XCP D_B D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, about 40 ps into the second inverter and a pass drain, 3 fF (delay table)
XCN D_B D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than 2x, sinks the bitline in series with XPB
XTP D_T D_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XCP
XTN D_T D_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XCN

* Only the low side conducts. The high bitline keeps its precharge or settles near VDD minus a threshold.
XPT BL WE D_T VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, flips the cell 0.18 ns after WL on 27 fF, adds 0.5 fF to the bitline
XPB BLB WE D_B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XPT

.ends glasense_wrdrv
