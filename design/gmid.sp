* gm/ID sweep of nfet_01v8 and pfet_01v8

* The table script writes header_tt.spice beside this deck before it runs.
.include header_tt.spice
.param vdd=1.8

* n-channel, one per length
Vdn dn 0 0.9
Vgn gn 0 0
XN015 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN050 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN100 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p-channel, source and well on sp
Vsp sp 0 1.8
Vdp sp dp 0.9
Vgp sp gp 0
XP015 dp gp sp sp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP050 dp gp sp sp sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP100 dp gp sp sp sky130_fd_pr__pfet_01v8 w=1 l=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
* sweep the n-channel gate
save @m.xn015.msky130_fd_pr__nfet_01v8[id] @m.xn015.msky130_fd_pr__nfet_01v8[gm] @m.xn015.msky130_fd_pr__nfet_01v8[cgg] @m.xn015.msky130_fd_pr__nfet_01v8[cgso] @m.xn015.msky130_fd_pr__nfet_01v8[cgdo] @m.xn015.msky130_fd_pr__nfet_01v8[cgbo]
save @m.xn050.msky130_fd_pr__nfet_01v8[id] @m.xn050.msky130_fd_pr__nfet_01v8[gm] @m.xn050.msky130_fd_pr__nfet_01v8[cgg] @m.xn050.msky130_fd_pr__nfet_01v8[cgso] @m.xn050.msky130_fd_pr__nfet_01v8[cgdo] @m.xn050.msky130_fd_pr__nfet_01v8[cgbo]
save @m.xn100.msky130_fd_pr__nfet_01v8[id] @m.xn100.msky130_fd_pr__nfet_01v8[gm] @m.xn100.msky130_fd_pr__nfet_01v8[cgg] @m.xn100.msky130_fd_pr__nfet_01v8[cgso] @m.xn100.msky130_fd_pr__nfet_01v8[cgdo] @m.xn100.msky130_fd_pr__nfet_01v8[cgbo]
dc Vgn 0 1.8 0.005
wrdata gmid_nfet.txt @m.xn015.msky130_fd_pr__nfet_01v8[id] @m.xn015.msky130_fd_pr__nfet_01v8[gm] @m.xn015.msky130_fd_pr__nfet_01v8[cgg] @m.xn015.msky130_fd_pr__nfet_01v8[cgso] @m.xn015.msky130_fd_pr__nfet_01v8[cgdo] @m.xn015.msky130_fd_pr__nfet_01v8[cgbo] @m.xn050.msky130_fd_pr__nfet_01v8[id] @m.xn050.msky130_fd_pr__nfet_01v8[gm] @m.xn050.msky130_fd_pr__nfet_01v8[cgg] @m.xn050.msky130_fd_pr__nfet_01v8[cgso] @m.xn050.msky130_fd_pr__nfet_01v8[cgdo] @m.xn050.msky130_fd_pr__nfet_01v8[cgbo] @m.xn100.msky130_fd_pr__nfet_01v8[id] @m.xn100.msky130_fd_pr__nfet_01v8[gm] @m.xn100.msky130_fd_pr__nfet_01v8[cgg] @m.xn100.msky130_fd_pr__nfet_01v8[cgso] @m.xn100.msky130_fd_pr__nfet_01v8[cgdo] @m.xn100.msky130_fd_pr__nfet_01v8[cgbo]
echo "gmid: n-channel sweep written"

* sweep the p-channel gate
save @m.xp015.msky130_fd_pr__pfet_01v8[id] @m.xp015.msky130_fd_pr__pfet_01v8[gm] @m.xp015.msky130_fd_pr__pfet_01v8[cgg] @m.xp015.msky130_fd_pr__pfet_01v8[cgso] @m.xp015.msky130_fd_pr__pfet_01v8[cgdo] @m.xp015.msky130_fd_pr__pfet_01v8[cgbo]
save @m.xp050.msky130_fd_pr__pfet_01v8[id] @m.xp050.msky130_fd_pr__pfet_01v8[gm] @m.xp050.msky130_fd_pr__pfet_01v8[cgg] @m.xp050.msky130_fd_pr__pfet_01v8[cgso] @m.xp050.msky130_fd_pr__pfet_01v8[cgdo] @m.xp050.msky130_fd_pr__pfet_01v8[cgbo]
save @m.xp100.msky130_fd_pr__pfet_01v8[id] @m.xp100.msky130_fd_pr__pfet_01v8[gm] @m.xp100.msky130_fd_pr__pfet_01v8[cgg] @m.xp100.msky130_fd_pr__pfet_01v8[cgso] @m.xp100.msky130_fd_pr__pfet_01v8[cgdo] @m.xp100.msky130_fd_pr__pfet_01v8[cgbo]
dc Vgp 0 1.8 0.005
wrdata gmid_pfet.txt @m.xp015.msky130_fd_pr__pfet_01v8[id] @m.xp015.msky130_fd_pr__pfet_01v8[gm] @m.xp015.msky130_fd_pr__pfet_01v8[cgg] @m.xp015.msky130_fd_pr__pfet_01v8[cgso] @m.xp015.msky130_fd_pr__pfet_01v8[cgdo] @m.xp015.msky130_fd_pr__pfet_01v8[cgbo] @m.xp050.msky130_fd_pr__pfet_01v8[id] @m.xp050.msky130_fd_pr__pfet_01v8[gm] @m.xp050.msky130_fd_pr__pfet_01v8[cgg] @m.xp050.msky130_fd_pr__pfet_01v8[cgso] @m.xp050.msky130_fd_pr__pfet_01v8[cgdo] @m.xp050.msky130_fd_pr__pfet_01v8[cgbo] @m.xp100.msky130_fd_pr__pfet_01v8[id] @m.xp100.msky130_fd_pr__pfet_01v8[gm] @m.xp100.msky130_fd_pr__pfet_01v8[cgg] @m.xp100.msky130_fd_pr__pfet_01v8[cgso] @m.xp100.msky130_fd_pr__pfet_01v8[cgdo] @m.xp100.msky130_fd_pr__pfet_01v8[cgbo]
echo "gmid: p-channel sweep written"
.endc
.end
