* glasense bitline precharge
.subckt glasense_precharge PRE_B BL BLB VDD

* precharge
XMPL BL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores 25 fF from VSS in under 0.3 ns
XMPR BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMPL

* equalizer
XMPE BL PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its charge lands after release

.ends glasense_precharge
