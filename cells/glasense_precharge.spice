* glasense bitline precharge
.subckt glasense_precharge PRE_B BL BLB VDD

* precharge
XMPL BL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, restores the drawn bitline and a drain through XE in the preset window
XMPR BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as XMPL

* equalizer
XMPE BL PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, a third of the split left at release after an opposite read at tt, more would cost gain at LAT

.ends glasense_precharge
