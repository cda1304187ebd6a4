* glasense bitline precharge
.subckt glasense_precharge PRE_B BL BLB VDD

* precharge
XMPL BL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, restores the drawn bitline and a drain through XE in the preset window
XMPR BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as XMPL

* equalizer
XMPE BL PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, halves the split left after an opposite read

.ends glasense_precharge
