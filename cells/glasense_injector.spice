* glasense margin injector
.subckt glasense_injector BL BLB TM INJE SIGN MAG0 MAG1 MAG2 MAG3 INJ VDD VSS

* invert the mode and sign
XTMP tm_n TM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XTMN tm_n TM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSGP sign_n SIGN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XSGN sign_n SIGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSLP sign_left sign_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XSLN sign_left sign_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XSRP sign_right SIGN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XSRN sign_right SIGN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* take each bank's rail to INJ when the sign selects it, otherwise to VSS
XRLI rail_left sign_n INJ VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, carries the whole bank's step
XRLG rail_left sign_left VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XRLI
XRRI rail_right SIGN INJ VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XRLI
XRRG rail_right sign_right VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XRLI

* connect the banks only in margin mode
XTLN BL TM top_left VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak near VDD, the PMOS carries the step
XTLP BL tm_n top_left VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3 kOhm, 0.1 ns into the bank and bitline in series
XTRN BLB TM top_right VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XTLN
XTRP BLB tm_n top_right VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XTLP

* Hold the open banks at VDD, so closing them onto a precharged bitline moves no charge.
XHLP top_left TM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, dc only
XHRP top_right TM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XHLP

* build the BL bank
XCL0A top_left bottom_left0 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit, 2 fF/um2 on 1.28 um square with edge growth, 3.28 fF
XCL1A top_left bottom_left1 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCL1B top_left bottom_left1 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCL2A top_left bottom_left2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCL2B top_left bottom_left2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCL2C top_left bottom_left2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCL2D top_left bottom_left2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCL3A top_left bottom_left3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCL3B top_left bottom_left3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCL3C top_left bottom_left3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCL3D top_left bottom_left3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCL3E top_left bottom_left3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCL3F top_left bottom_left3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCL3G top_left bottom_left3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCL3H top_left bottom_left3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit

* build the BLB bank
XCR0A top_right bottom_right0 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCR1A top_right bottom_right1 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCR1B top_right bottom_right1 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCR2A top_right bottom_right2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCR2B top_right bottom_right2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCR2C top_right bottom_right2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCR2D top_right bottom_right2 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCR3A top_right bottom_right3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCR3B top_right bottom_right3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCR3C top_right bottom_right3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCR3D top_right bottom_right3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCR3E top_right bottom_right3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCR3F top_right bottom_right3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCR3G top_right bottom_right3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit
XCR3H top_right bottom_right3 sky130_fd_pr__cap_mim_m3_1 w=1.13 l=1.13 $ unit

* step the bits of both banks
* Both banks' gate lines switch on every code and only the rails follow the sign, so the
* 1 fF from each bank's gate lines to the other bank's top plates kicks both bitlines alike.
XELN1A step_left_n0 INJE step_left_s0a VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x, drives the bit's switch and inverter
XELN2A step_left_s0a MAG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XELP1A step_left_n0 INJE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XELP2A step_left_n0 MAG0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XELN1B step_left_n1 INJE step_left_s1a VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XELN2B step_left_s1a MAG1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XELP1B step_left_n1 INJE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XELP2B step_left_n1 MAG1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XELN1C step_left_n2 INJE step_left_s2a VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XELN2C step_left_s2a MAG2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XELP1C step_left_n2 INJE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XELP2C step_left_n2 MAG2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XELN1D step_left_n3 INJE step_left_s3a VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XELN2D step_left_s3a MAG3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XELP1D step_left_n3 INJE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XELP2D step_left_n3 MAG3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XEIP0 step_left0 step_left_n0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, the gate line crosses the core and steps in 0.2 ns at ss
XEIN0 step_left0 step_left_n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XEIP1 step_left1 step_left_n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, as bit 0
XEIN1 step_left1 step_left_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XEIP2 step_left2 step_left_n2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 6x, 1.7 um of switch gate and its line
XEIN2 step_left2 step_left_n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XEIP3 step_left3 step_left_n3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8x, 3.4 um of switch gate and its line
XEIN3 step_left3 step_left_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

XERN1A step_right_n0 INJE step_right_s0a VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XERN2A step_right_s0a MAG0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XERP1A step_right_n0 INJE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XERP2A step_right_n0 MAG0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XERN1B step_right_n1 INJE step_right_s1a VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XERN2B step_right_s1a MAG1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XERP1B step_right_n1 INJE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XERP2B step_right_n1 MAG1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XERN1C step_right_n2 INJE step_right_s2a VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XERN2C step_right_s2a MAG2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XERP1C step_right_n2 INJE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XERP2C step_right_n2 MAG2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XERN1D step_right_n3 INJE step_right_s3a VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XERN2D step_right_s3a MAG3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x
XERP1D step_right_n3 INJE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XERP2D step_right_n3 MAG3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XFIP0 step_right0 step_right_n0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XEIP0
XFIN0 step_right0 step_right_n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XFIP1 step_right1 step_right_n1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XEIP1
XFIN1 step_right1 step_right_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XFIP2 step_right2 step_right_n2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ matches XEIP2
XFIN2 step_right2 step_right_n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XFIP3 step_right3 step_right_n3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ matches XEIP3
XFIN3 step_right3 step_right_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Switch each bit's bottom plates between VSS and its bank's rail. The switches grow at only
* half the bit weight, because full-weight ones kicked INJ by about 50 mV through its 1 kOhm
* source. The final split depends only on the capacitor ratio.
XGL0 bottom_left0 step_left_n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 17 ps into one unit
XGL1 bottom_left1 step_left_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, two units
XGL2 bottom_left2 step_left_n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, four units
XGL3 bottom_left3 step_left_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, eight units
XSL0 bottom_left0 step_left0 rail_left VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, passes a low INJ fully
XSL1 bottom_left1 step_left1 rail_left VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, two units
XSL2 bottom_left2 step_left2 rail_left VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, four units
XSL3 bottom_left3 step_left3 rail_left VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x, eight units
XGR0 bottom_right0 step_right_n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XGL0
XGR1 bottom_right1 step_right_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XGL1
XGR2 bottom_right2 step_right_n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XGL2
XGR3 bottom_right3 step_right_n3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XGL3
XSR0 bottom_right0 step_right0 rail_right VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSL0
XSR1 bottom_right1 step_right1 rail_right VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XSL1
XSR2 bottom_right2 step_right2 rail_right VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XSL2
XSR3 bottom_right3 step_right3 rail_right VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XSL3

.ends glasense_injector
