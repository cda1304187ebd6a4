* glasense control
.subckt glasense_control CLK RD WR BYP TM PRE_B PS_B OC OC_B XE XE_B TW SAE INJE LAT
+ WLE WE BYE BYE_B VDD VDDW VSS

* decode the cycle, static through the access
XRDI RD read_n VDD VSS glasense_inv
XWRI WR write_n VDD VSS glasense_inv
XBPI BYP byp_n VDD VSS glasense_inv
XSEL read_n write_n row_sel VDD VSS glasense_nand2
XINS TM write_n inject_sel_n VDD VSS glasense_nand2

* invert the clock
XCKI CLK clk_n VDD VSS glasense_inv wn=0.84 wp=1.68 $ 2x for about 20 fF of gates, starts the precharge one fast gate after the fall

* time the cancel from the precharge
* The ramp starts when PRE_B falls, not at the clock fall, so the bitlines, drains and gates are
* restored before the cancel at every corner. The long PMOS sits between the switch and the ramp,
* so its channel never dumps charge onto the ramp, and the delay costs about one gate of energy.
XCDP cancel_mid PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XCDL cancel_ramp VSS cancel_mid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ length sets the restore window, XE opens 0.6 ns after PRE_B falls at tt
XCDN cancel_ramp PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears the ramp once the precharge is off
XCRI cancel_ramp cancel_n VDD VSS glasense_inv
XCRB cancel_n cancel VDD VSS glasense_inv

* preset the drains until the cancel
XPSG clk_n cancel_n PS_B VDD VSS glasense_nand2

* close the cross switches from release, and hold them from the fall to the cancel
* OC is the last input to fall at the rise, because it is made from clk_n, so XE closes only
* after the offset switches have opened.
XXEG OC WR CLK clk_n cancel XE VDD VSS glasense_aoi221 wn=0.84 wp=2.52 $ 3x pull-up for its three-high PMOS path, drives the cross switches' NMOS gates
XXEI XE XE_B VDD VSS glasense_inv wn=1.68 wp=2.52 $ 4x pull-down, drives the cross switches' PMOS gates and the PRE_B, SAE and OC gates, second of the levels to the tail

* close the offset switches and turn the footer on once the cross switches have opened
XOCA clk_n cancel byp_n XE_B oc_n VDD VSS glasense_nand4
XOCG oc_n OC VDD VSS glasense_inv wn=1.68 wp=1.68 $ 4x pull-down, drives the offset switches' NMOS gates, XE's gate and OC_B, first of the levels to the tail
XOCI OC OC_B VDD VSS glasense_inv wn=0.84 wp=1.68 $ 2x, drives the offset switches' PMOS gates and the bypass reset

* hold the footer on from the cancel to LAT of a read with cancellation
* The footer stays off in idle and write accesses and in bypassed reads, so the pair cannot regenerate slowly on a
* calibration or injection split while XE is closed. It turns off at LAT, so S and the losing
* drain stop falling once the output latch has the data.
XLTI LAT lat_n VDD VSS glasense_inv
XTWR CLK RD lat_n byp_n read_live_n VDD VSS glasense_nand4
XTWG oc_n read_live_n TW VDD VSS glasense_nand2 wn=0.84 wp=0.84 $ 2x pull-down, equal edges on the footer switch

* release the precharge one gate after the cross switches close, or at the rise of a write
* Low-threshold PMOS in the release path turn on with less input swing at 1.62 V and -40 C.
XPRG XE_B write_n clk_n PRE_B VDD VSS glasense_aoi21l

* first tail step in reads, one gate after the cross switches close, until LAT
* CLK sits in the enable as well, so that SAE stays low when LAT drops at the fall while
* the cross switches are still closed. In margin mode SAE also waits for INJE, so the
* injector's step is not taken after the pair has started to decide.
XSAI TM inject_n inject_ready VDD VSS glasense_nand2
XSAG CLK RD inject_ready sae_go_n VDD VSS glasense_nand3
XSAD XE_B LAT sae_go_n SAE VDD VSS glasense_nor3l

* time LAT from the first tail step
* The long NMOS sits above the switch with its gate at VDD, so it passes about the same
* current at every corner, as the bounded tail does, and its channel never shares charge with
* the timed node. The delay therefore tracks the regeneration rather than the gate delays.
XLTP lat_timer CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores the timer at the fall
XLTL lat_timer VDD lat_timer_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.7 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ length sets SAE to LAT, a gain of 10 or more at tt, the slowest regeneration
XLTS lat_timer_s SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* fire and hold LAT
* The timer node falls slowly, so it drives only a light inverter skewed high with a low-threshold
* PMOS, and a NAND with CLK and a large inverter give LAT a sharp edge into the latch's foot and
* its wiring. The inverter's output pulls the timer down once it has tripped, which holds LAT after
* SAE has opened the switch. CLK drops LAT two gates after the fall, ahead of the precharge, and
* frees and restores the timer.
XLAP lat_early lat_timer VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.78 l=0.35 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ 9x at 0.35 um, its gate is most of the timed node
XLAN lat_early lat_timer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the trip high
XLKN lat_timer lat_early lat_keep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XLKP lat_keep CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, frees the timer at the fall
XLAG lat_early CLK lat_go_n VDD VSS glasense_nand2 wn=0.84 wp=1.68 $ 4x pull-up, drops LAT quickly at the fall
XLAD lat_go_n LAT VDD VSS glasense_inv wn=3.36 wp=3.36 $ 8x, LAT rises in about 0.1 ns into the foot and 15 fF of wiring, and is below an NMOS threshold before PRE_B turns the precharge on

* raise the selected wordline one gate after release
* OC_B rises once the offset switches have opened, so the cell cannot move the bitlines before
* the cancel has ended. The wordline is then up while the precharge and equalizer still hold the
* bitlines together, so the cell's split starts at full cell current as the precharge turns off,
* which is also when the tail can first regenerate. In a write OC_B also rises after the clock's
* rise, and with BYP high it stays high, so the wordline of a bypassed read rises with the clock.
XWLG OC_B CLK row_sel wle_n VDD VSS glasense_nand3 wn=1.26 wp=0.84 $ 2x pull-down for three in series, OC_B next to the output as the last input
XWLN lat_n wordline_stop_n wordline_end VDD VSS glasense_nand2 wn=0.84 wp=1.68 $ ends the pulse at the stop, or at LAT as the backstop, off the rising path
XWLD wordline_end wle_n WLE VDDW VSS glasense_nor2 wn=1.68 wp=5.04 $ 6x PMOS for two in series, wle_n next to the output, drives WLE to the sixteen row drivers

* end a read's wordline pulse from its own rise
* A cell pulls its bitline faster than LAT can stop it, so the wordline of a read falls
* five gates after WLE rises: two delay inverters, the stop's pull-down, the end NAND and WLE's
* NOR. The pull-down also waits for PRE_B, so the wordline stays up until after the precharge
* is off even where it rose with the clock (BYP high). The stop node is dynamic, restored while
* the clock is low and held by its keeper; LAT is the backstop.
XWSD1 WLE wle_delay_n VDD VSS glasense_inv
XWSD2 wle_delay_n wle_delay VDD VSS glasense_inv
XWSP wordline_stop_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, restores the stop node at the fall
XWSA wordline_stop_n wle_delay wordline_stop_s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, trips the stop one gate after the delayed WLE
XWSR wordline_stop_s RD wordline_stop_t VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, reads only
XWSO wordline_stop_t PRE_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, not before the precharge is off
XWSI wordline_stop_n wordline_stop VDD VSS glasense_inv $ minimum, drives only the keeper
XWSK wordline_stop_n wordline_stop wordline_keep VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
XWSF wordline_keep CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, frees the keeper at the fall

* step the injector in margin mode
XIJG PRE_B inject_sel_n inject_n VDD VSS glasense_nand2b wn=1.26 wp=1.26
XIJD inject_n INJE VDD VSS glasense_inv wn=1.26 wp=3.78

* enable the write driver
XWEG PRE_B WR we_n VDD VSS glasense_nand2
XWED we_n WE VDD VSS glasense_inv

* close the bypass switches for BYP, from the rise of a write, and in every access from the
* precharge until the offset switches close
* Each gate then follows its own bitline up to VDD while PS_B presets the drains, so every cancel
* starts from the same state whatever the access before was. A diode can only pull its gate down,
* so a gate left low by the last access would otherwise stay low and store that access.
XBYG WR CLK bye_n VDD VSS glasense_nand2
XBYS bye_n byp_n PS_B bypass_write_n bypass_write VDD VSS glasense_nand4
XBYR OC_B bypass_write bypass_write_n VDD VSS glasense_nand2
XBYH bypass_write_n BYP BYE VDD VSS glasense_nand2b
XBYI BYE BYE_B VDD VSS glasense_inv wn=0.84 wp=0.84 $ 2x, drives the bypass switches' 1.68 um PMOS gates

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

.subckt glasense_nand3 A B C Y VDD VSS wn=0.64 wp=0.42
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A S1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB S1 B S2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC S2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends glasense_nand3

* NAND with the second input inverted, Y = !(A & !B)
.subckt glasense_nand2b A B Y VDD VSS wn=0.42 wp=0.42
XBP B_N B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBN B_N B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG A B_N Y VDD VSS glasense_nand2 wn={wn} wp={wp}
.ends glasense_nand2b

.subckt glasense_nor2 A B Y VDD VSS wn=0.42 wp=0.84
XPA S A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB Y B S VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends glasense_nor2

.subckt glasense_nand4 A B C D Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD Y D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNA Y A S1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB S1 B S2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC S2 C S3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND S3 D VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends glasense_nand4

* AND-OR-invert, Y = !(A | B & C | D & E), A's PMOS next to the output
.subckt glasense_aoi221 A B C D E Y VDD VSS wn=0.42 wp=1.26
XPA Y A S1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB S1 B S2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPC S1 C S2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPD S2 D VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPE S2 E VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B M1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC M1 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XND Y D M2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNE M2 E VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends glasense_aoi221

* AND-OR-invert with low-threshold pull-ups, Y = !(A & B | C)
.subckt glasense_aoi21l A B C Y VDD VSS
XPA S A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPB S B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPC Y C S VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNA Y A M VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNB M B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends glasense_aoi21l

* NOR with low-threshold pull-ups, A's PMOS next to the output
.subckt glasense_nor3l A B C Y VDD VSS wn=0.84
XPC S2 C VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB S1 B S2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA Y A S1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends glasense_nor3l
