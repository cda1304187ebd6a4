* glasense CVSL output latch
.subckt glasense_outlatch BL BLB LAT DOUT VDD VSS

* CVSL inputs and foot
XNIL XQB BL F VSS sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ low threshold, decides within the access at ss with both bitlines near 1 V; 4x area, short for speed
XNIR XQ BLB F VSS sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ matches XNIL
XNF F LAT VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.58 ps=7.58 $ foot, 8x, takes 0.1 ns off the latch at ss

* The bitlines sit near 1.2 V when LAT fires, so both inputs conduct. An NMOS cross pair
* between the inputs and the outputs makes the stage regenerative, so the losing output
* still reaches VSS and the winner returns to VDD.
XNCL QB Q XQB VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ cross pair sized as the inputs, its offset adds to theirs
XNCR Q QB XQ VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ matches XNCL

* cross-coupled load
XPL QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores the winner
XPR Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XPL

* reset while LAT is low
XRL QB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRR Q LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XRXL XQB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the last read from the inner node
XRXR XQ LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* NAND set-reset latch, DOUT is the read value
XSP1 DOUT QB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.78 l=0.35 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ low threshold, turns on early in QB's fall at 1.62 V
XSP2 DOUT DATA_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds only
XSN1 SN1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 6x, at the foot so its gate load does not depend on the stored state
XSN2 DOUT DATA_B SN1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 6x, DOUT falls one level after DATA_B against XSP1, which a sagging QB leaves partly on
XRP1 DATA_B Q VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.78 l=0.35 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ matches XSP1
XRP2 DATA_B DOUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSP2
XRN1 RN1 Q VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ matches XSN1
XRN2 DATA_B DOUT RN1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ matches XSN2

.ends glasense_outlatch
