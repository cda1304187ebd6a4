* glasense wordline driver
.subckt glasense_rowdrv RS WLE WLE_B WL VDD VSS

* select complement
XSP RS_B RS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, RS settles a phase ahead of WLE
XSN RS_B RS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* wordline stage, sourced from WLE so only the selected row loads it
XWP WL RS_B WLE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum because every row's source junction loads WLE, 90 ps rise into 3 fF
XWN WL RS_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds an unselected row below 25 mV

* The PMOS only follows WLE down to its threshold, so WLE_B finishes the fall.
XWC WL WLE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum because WLE_B reaches all 16 rows, WL below 50 mV about 50 ps after WLE falls

.ends glasense_rowdrv
