* glasense control
.subckt glasense_control CLK RD WR BYP TM PRE_B PS_B OC OC_B XE XE_B TW SAE INJE LAT
+ WLE WE BYE BYE_B VDD VDDW VSS

* decode the cycle, static through the access
XRDI RD read_n VDD VSS glasense_inv
XWRI WR write_n VDD VSS glasense_inv
XSEL read_n write_n row_sel VDD VSS glasense_nand2
XINS TM write_n inject_sel_n VDD VSS glasense_nand2

* invert the clock
XCKI CLK clk_n VDD VSS glasense_inv

* time the cancel from the fall
* The long PMOS sits between the switch and the ramp, so its channel never dumps charge onto
* the ramp, and the whole delay costs about one gate of energy.
XCDP cancel_mid CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XCDL cancel_ramp VSS cancel_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ length sets the cancel delay, 0.6 ns from the fall at tt
XCDN cancel_ramp CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the ramp at the rise
XCRI cancel_ramp cancel_n VDD VSS glasense_inv

* preset the drains until the cancel
XPSG clk_n cancel_n PS_B VDD VSS glasense_nand2

* hold the footer on from the cancel to LAT of a read
* The footer stays off in idle and write accesses, so the pair cannot regenerate slowly on a
* calibration or injection split while XE is closed. It turns off at LAT, so S and the losing
* drain stop falling once the output latch has the data.
XTWR RD LAT read_done_n VDD VSS glasense_nand2b
XTWG clk_n cancel_n CLK read_done_n TW VDD VSS glasense_aoi22

* close the offset switches during the cancel
XOCG CLK BYP cancel_n OC VDD VSS glasense_nor3 wn=0.42 wp=2.52
XOCI OC OC_B VDD VSS glasense_inv

* release the precharge one gate after the offset switches open
* Low-threshold PMOS in the release path turn on with less input swing at 1.62 V and -40 C.
XPRG clk_n OC PRE_B VDD VSS glasense_nor2l

* close the loop from release to LAT of a read
XXWN WR LAT write_lat_n VDD VSS glasense_nor2
XXWI write_lat_n write_lat VDD VSS glasense_inv
XXEG clk_n OC write_lat xe_read VDD VSS glasense_nor3 wn=0.42 wp=1.26

* close the cross switches during the drain preset as well
* The bitline precharge then restores the drains with the bitlines, so both drains are equal
* when OC closes and the gate nodes start the cancel from equal charges.
XXEP PS_B xe_read XE VDD VSS glasense_nand2b
XXEI XE XE_B VDD VSS glasense_inv

* first tail step in reads, until LAT
* CLK sits in the enable as well, so that SAE and WLE stay low when LAT drops at the fall
* before the precharge has turned on.
XSAG PRE_B CLK RD sae_n VDD VSS glasense_nand3
XSAD LAT sae_n SAE VDD VSS glasense_nor2l

* time LAT from the first tail step
* The long NMOS sits above the switch with its gate at VDD, so it passes about the same
* current at every corner, as the bounded tail does, and its channel never shares charge with
* the timed node. The delay therefore tracks the regeneration rather than the gate delays.
XLTP lat_timer CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores the timer at the fall
XLTL lat_timer VDD lat_timer_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ length sets SAE to LAT
XLTS lat_timer_s SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* fire and hold LAT
* LAT pulls the timer down once it has tripped, which sharpens the edge and holds LAT after
* SAE has opened the switch. The clock frees and restores the timer at the fall, so LAT drops
* one gate after the fall, ahead of the precharge.
* The timer node falls slowly, so LAT's inverter is skewed high with a low-threshold PMOS.
XLAP LAT lat_timer VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.78 l=0.35 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ 9x at 0.35 um, LAT rises 0.1 ns after the timer at ss
XLAN LAT lat_timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, LAT falls at the clock fall, off the critical path
XLKN lat_timer LAT lat_keep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XLKP lat_keep CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, frees the timer at the fall

* raise the selected wordline after the precharge, until LAT
XWLG CLK PRE_B row_sel wle_n VDD VSS glasense_nand3
XWLD wle_n LAT WLE VDDW VSS glasense_nor2 wn=0.84 wp=2.52

* step the injector in margin mode
XIJG PRE_B inject_sel_n inject_n VDD VSS glasense_nand2b wn=1.26 wp=1.26
XIJD inject_n INJE VDD VSS glasense_inv wn=1.26 wp=3.78

* enable the write driver
XWEG PRE_B WR we_n VDD VSS glasense_nand2
XWED we_n WE VDD VSS glasense_inv

* close the bypass switches for BYP, and in writes from the rise to the precharge
XBYG WR CLK bye_n VDD VSS glasense_nand2
XBYH bye_n BYP BYE VDD VSS glasense_nand2b
XBYI BYE BYE_B VDD VSS glasense_inv

.ends glasense_control

* gate cells of the control block, drawn at minimum unless an instance says otherwise
.subckt glasense_inv A Y VDD VSS wn=0.42 wp=0.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends glasense_inv

.subckt glasense_nand2 A B Y VDD VSS wn=0.42 wp=0.42
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A S VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB S B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends glasense_nand2

.subckt glasense_nand3 A B C Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA Y A S1 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNB S1 B S2 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNC S2 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends glasense_nand3

* NAND with the second input inverted, Y = !(A & !B)
.subckt glasense_nand2b A B Y VDD VSS wn=0.42 wp=0.42
XBP B_N B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN B_N B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG A B_N Y VDD VSS glasense_nand2 wn={wn} wp={wp}
.ends glasense_nand2b

* AND-OR-invert, Y = !(A & B | C & D)
.subckt glasense_aoi22 A B C D Y VDD VSS
XPA S A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPB S B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPC Y C S VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPD Y D S VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNA Y A M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB M1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC Y C M2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND M2 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends glasense_aoi22

.subckt glasense_nor2l A B Y VDD VSS
XPA S A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPB Y B S VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends glasense_nor2l

.subckt glasense_nor2 A B Y VDD VSS wn=0.42 wp=0.84
XPA S A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B S VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends glasense_nor2

.subckt glasense_nor3 A B C Y VDD VSS wn=0.42 wp=0.84
XPA S1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB S2 B S1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C S2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends glasense_nor3
