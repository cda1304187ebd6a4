* glasense wordline driver
.subckt glasense_rowdrv RS WLE WL VDD VSS

* select complement
XSP RS_B RS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, RS settles a phase ahead of WLE
XSN RS_B RS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* The selected row passes WLE to its wordline through a transmission gate. The NMOS half
* takes the wordline all the way to VSS when WLE falls, where a PMOS alone would stop a
* threshold above it and leave the cell pulling its bitline through precharge.
XWP WL RS_B WLE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum because every row's junction loads WLE, 90 ps rise into 3 fF
XWT WL RS WLE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, wordline below 50 mV within 0.1 ns of WLE

* hold unselected rows low
XWN WL RS_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds an unselected row below 25 mV

.ends glasense_rowdrv
