glasense cancel loop stability
.include $ROOT/cells/glasense_precharge.spice
.include $ROOT/cells/glasense_senseamp.spice

* supply, ramped from zero for the transient
VVDD vdd 0 dc {vdd} pwl(0 0 0.5n {vdd})

* Control edges follow the control block at ss at every corner, because its cancel is the
* shorter of the two that were timed (OC rose 1.48 ns after the clock fall in the delay
* testbench at ss, 0.88 ns at tt). PRE_B and PS_B fall 0.42 ns after the fall, PS_B rises at
* 1.0 ns, TW at 1.35 ns and OC at 1.5 ns, and OC falls 0.05 ns after the rise. A write access
* (2.5 to 5 ns, D low, BL driven to VSS with the bypass closed) comes before the measured
* cancel, which ends at 7.55 ns. The dc values are the cancel levels for the ac analysis, with
* the amplifier's own offset switches open because the bench closes each loop through a copy.
VPRE_B pre_b_src 0 dc 0 pwl(0 0 2.85n 0 2.9n {vdd} 5.4n {vdd} 5.45n 0)
RPRE_B pre_b_src pre_b 1k
VPS_B ps_b_src 0 dc {vdd} pwl(0 0 1.0n 0 1.05n {vdd} 5.4n {vdd} 5.45n 0 6.0n 0 6.05n {vdd})
RPS_B ps_b_src ps_b 1k
VOC oc_src 0 dc 0 pwl(0 0 1.5n 0 1.55n {vdd} 2.55n {vdd} 2.6n 0 6.5n 0 6.55n {vdd})
ROC oc_src oc 1k
VOC_B oc_b_src 0 dc {vdd} pwl(0 0 0.5n {vdd} 1.55n {vdd} 1.6n 0 2.6n 0 2.65n {vdd} 6.55n {vdd} 6.6n 0)
ROC_B oc_b_src oc_b 1k
VTW tw_src 0 dc {vdd} pwl(0 0 1.35n 0 1.4n {vdd} 2.6n {vdd} 2.65n 0 6.35n 0 6.4n {vdd})
RTW tw_src tw 1k
VXE xe_src 0 dc 0 pwl(0 0)
RXE xe_src xe 1k
VXE_B xe_b_src 0 dc {vdd} pwl(0 0 0.5n {vdd})
RXE_B xe_b_src xe_b 1k
VSAE sae_src 0 dc 0 pwl(0 0)
RSAE sae_src sae 1k
VBYE bye_src 0 dc 0 pwl(0 0 2.85n 0 2.9n {vdd} 5.2n {vdd} 5.25n 0)
RBYE bye_src bye 1k
VBYE_B bye_b_src 0 dc {vdd} pwl(0 0 0.5n {vdd} 2.8n {vdd} 2.85n 0 5.15n 0 5.2n {vdd})
RBYE_B bye_b_src bye_b 1k
VWE we_src 0 dc 0 pwl(0 0 3.1n 0 3.15n {vdd} 5.1n {vdd} 5.15n 0)
RWE we_src we 1k
VD d_src 0 dc 0 pwl(0 0)
RD d_src d 1k

* precharge, amplifier and write driver on the bitlines
XPC pre_b bl blb vdd glasense_precharge
XSA bl blb oc oc_b xe xe_b ps_b tw sae bye bye_b vdd 0 glasense_senseamp
XWD d we bl blb vdd 0 glasense_wrdrv

* The rest of a read's bitline load, 20 fF a side: 8 fF of column wire and 2 fF of core wire
* (as estimated in the column and core netlists), 16 access devices at 0.3 fF, and about 5 fF
* of gates and junctions from the output latch, the bitline detector and the injector's open
* switches. With the amplifier, precharge and write driver a bitline comes to about 25 fF.
CBL bl 0 20f
CBLB blb 0 20f

* loop breaks, one a side
* Each break is a copy of the offset switch (same devices, sizes and gate levels) with a Tian
* probe in series at its drain end, tied to the amplifier by links of 1 TOhm in the transient
* and 1 Ohm in the ac analysis. The amplifier's own switch is open there, so its junction and
* overlap capacitance count twice, about 1 fF more on the gate and on the drain. Keep the copy
* equal to XOCNL and XOCPL whenever the offset switch is resized.
VON on_src 0 dc {vdd}
RON on_src on 1k
VOFF off_src 0 dc 0
ROFF off_src off 1k
RLINK_DRAIN_LEFT xsa.dl return_left 1e12
VPROBE_LEFT forward_left return_left dc 0 ac 0
IINJ_LEFT 0 forward_left dc 0 ac 0
XCOPY_NL forward_left on gate_left 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCOPY_PL forward_left off gate_left vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
RLINK_GATE_LEFT gate_left xsa.gl 1e12
RLINK_DRAIN_RIGHT xsa.dr return_right 1e12
VPROBE_RIGHT forward_right return_right dc 0 ac 0
IINJ_RIGHT 0 forward_right dc 0 ac 0
XCOPY_NR forward_right on gate_right 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCOPY_PR forward_right off gate_right vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
RLINK_GATE_RIGHT gate_right xsa.gr 1e12

* The diode current at the end of cancel is the tail of a discharge, not a dc equilibrium, so
* each drain gets a bench current source equal to the current that the transient gave there.
IBIAS_LEFT vdd xsa.dl dc 0
IBIAS_RIGHT vdd xsa.dr dc 0

* Holding a drain at VDD through 1 MH gives its diode the largest current it can carry, as at
* the start of the first cancel after a write, when the gate has been tied to a high bitline.
VHOLD hold 0 dc {vdd}
RHOLD_LEFT hold hold_left 1e12
LHOLD_LEFT hold_left xsa.dl 1e6
RHOLD_RIGHT hold hold_right 1e12
LHOLD_RIGHT hold_right xsa.dr 1e6

.csparam vdd_c={vdd}
.options klu

.tran 10p 7.6n
.save v(bl) v(blb) v(xsa.gl) v(xsa.dl) v(xsa.gr) v(xsa.dr) v(xsa.s)
.save @m.xsa.xm1a.msky130_fd_pr__nfet_01v8[id] @m.xsa.xm1b.msky130_fd_pr__nfet_01v8[id]
.save @m.xsa.xm2a.msky130_fd_pr__nfet_01v8[id] @m.xsa.xm2b.msky130_fd_pr__nfet_01v8[id]
.save @m.xsa.xm1a.msky130_fd_pr__nfet_01v8[gm] @m.xsa.xm1b.msky130_fd_pr__nfet_01v8[gm]
.save @m.xsa.xm2a.msky130_fd_pr__nfet_01v8[gm] @m.xsa.xm2b.msky130_fd_pr__nfet_01v8[gm]
.save v(forward_left) v(return_left) v(gate_left) i(vprobe_left)
.save v(forward_right) v(return_right) v(gate_right) i(vprobe_right)
.save i(lhold_left) i(lhold_right)

.control
* run the write and the cancel after it
run
set errors = 0

* read the operating point where OC starts to fall
foreach name id_m1a id_m1b id_m2a id_m2b gm_m1a gm_m1b gm_m2a gm_m2b
  let $name = -1
end
foreach name cancel_gate_left_v cancel_drain_left_v cancel_gate_right_v cancel_drain_right_v cancel_source_v
  let $name = -1
end
meas tran id_m1a find @m.xsa.xm1a.msky130_fd_pr__nfet_01v8[id] at=7.55n
meas tran id_m1b find @m.xsa.xm1b.msky130_fd_pr__nfet_01v8[id] at=7.55n
meas tran id_m2a find @m.xsa.xm2a.msky130_fd_pr__nfet_01v8[id] at=7.55n
meas tran id_m2b find @m.xsa.xm2b.msky130_fd_pr__nfet_01v8[id] at=7.55n
meas tran gm_m1a find @m.xsa.xm1a.msky130_fd_pr__nfet_01v8[gm] at=7.55n
meas tran gm_m1b find @m.xsa.xm1b.msky130_fd_pr__nfet_01v8[gm] at=7.55n
meas tran gm_m2a find @m.xsa.xm2a.msky130_fd_pr__nfet_01v8[gm] at=7.55n
meas tran gm_m2b find @m.xsa.xm2b.msky130_fd_pr__nfet_01v8[gm] at=7.55n
meas tran cancel_gate_left_v find v(xsa.gl) at=7.55n
meas tran cancel_drain_left_v find v(xsa.dl) at=7.55n
meas tran cancel_gate_right_v find v(xsa.gr) at=7.55n
meas tran cancel_drain_right_v find v(xsa.dr) at=7.55n
meas tran cancel_source_v find v(xsa.s) at=7.55n
let current_left = id_m1a + id_m1b
let current_right = id_m2a + id_m2b
if id_m1a < 0 or id_m1b < 0 or id_m2a < 0 or id_m2b < 0 or gm_m1a < 0 or gm_m1b < 0 or gm_m2a < 0 or gm_m2b < 0
  echo "error: a pair device current or gm at the end of cancel is missing or not positive"
  set errors = 1
end
if cancel_gate_left_v < 0 or cancel_drain_left_v < 0 or cancel_gate_right_v < 0 or cancel_drain_right_v < 0 or cancel_source_v < 0
  echo "error: a node voltage at the end of cancel could not be read"
  set errors = 1
end
let cancel_current_left_ua = current_left*1e6
let cancel_current_right_ua = current_right*1e6
let cancel_gm_left_us = (gm_m1a + gm_m1b)*1e6
let cancel_gm_right_us = (gm_m2a + gm_m2b)*1e6
echo "cancel_current_left_ua = $&cancel_current_left_ua"
echo "cancel_current_right_ua = $&cancel_current_right_ua"
echo "cancel_gm_left_us = $&cancel_gm_left_us"
echo "cancel_gm_right_us = $&cancel_gm_right_us"
set current_left = "$&current_left"
set current_right = "$&current_right"

* close the loops through the copies, the amplifier's own switches stay open
alter rlink_drain_left = 1
alter rlink_gate_left = 1
alter rlink_drain_right = 1
alter rlink_gate_right = 1
setplot const
let margin = 0*vector(6)
let unity_mhz = 0*vector(6)
let dc_gain_db = 0*vector(6)
let bias_ua = 0*vector(6)
let measured = 0*vector(6)
let case = 0

* break each loop at its cancel current, at ten times it and with its drain held at VDD
* A scale of 0 marks the case held at VDD. Only the loop under test changes its bias, and a
* loop whose gate would sit above VDD at ten times its current is left out, because no
* cancel can bias it there.
foreach scale 1 10 0
  foreach side left right
    setplot const
    let scale_left = 1
    let scale_right = 1
    let scale_$side = $scale
    let bias_left = $current_left*scale_left
    let bias_right = $current_right*scale_right
    alter @ibias_left[dc] = $&bias_left
    alter @ibias_right[dc] = $&bias_right
    set case_name = "at $scale x its cancel current"
    if $scale = 0
      alter rhold_$side = 1
      set case_name = "with its drain held at the supply"
    end
    op
    let gate_bias = v(gate_$side)
    let source_bias = v(xsa.s)
    let drain_current = bias_$side
    if $scale = 0
      let drain_current = i(lhold_$side)
    end
    let drain_current_ua = drain_current*1e6
    echo "$side loop $case_name: gate $&gate_bias V, source $&source_bias V and $&drain_current_ua uA at the bias point"
    set current_value = "$&drain_current_ua"
    let reachable = 0
    if gate_bias < vdd_c or $scale = 0
      let reachable = 1
    end
    if reachable

      * inject a voltage, then a current, at the break
      alter vprobe_$side acmag = 1
      ac dec 20 100 100g
      set voltage_plot = $curplot
      alter vprobe_$side acmag = 0
      alter iinj_$side acmag = 1
      ac dec 20 100 100g
      alter iinj_$side acmag = 0

      * combine the two into the loop gain
      let voltage_ratio = -{$voltage_plot}.v(return_$side)/{$voltage_plot}.v(forward_$side)
      let current_ratio = i(vprobe_$side)/(1 - i(vprobe_$side))
      let loop_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
      let loop_mag = mag(loop_gain)
      let loop_phase = 180/pi*cph(loop_gain)
      let dc_gain = 20*log10(loop_mag[0])
      let dc_phase = loop_phase[0]

      * find the unity crossing and the phase there
      let unity = -1
      let phase_at_unity = 1000
      if loop_mag[0] > 1
        meas ac unity when loop_mag=1 fall=1
      end
      if unity > 0
        meas ac phase_at_unity find loop_phase at=unity
      end
      let pm = 180 + phase_at_unity
      let unity_in_mhz = unity/1e6
      if unity < 0
        echo "error: the $side loop gain $case_name never falls through unity"
        set errors = 1
      else
        if phase_at_unity > 999 or abs(dc_phase) > 10
          echo "error: the $side loop phase $case_name could not be read"
          set errors = 1
        end
      end
      echo "$side loop $case_name: dc gain $&dc_gain dB at $&dc_phase deg, unity at $&unity_in_mhz MHz, margin $&pm deg"

      * keep the figures of this case
      set pm_value = "$&pm"
      set unity_value = "$&unity_in_mhz"
      set gain_value = "$&dc_gain"
      setplot const
      let margin[case] = $pm_value
      let unity_mhz[case] = $unity_value
      let dc_gain_db[case] = $gain_value
      let bias_ua[case] = $current_value
      let measured[case] = 1
    else
      if $scale = 1
        echo "error: the $side loop's own cancel current puts its gate above VDD in the ac bias"
        set errors = 1
      else
        echo "note: the $side loop cannot carry $scale x its cancel current below VDD and is left out"
      end
    end
    alter rhold_$side = 1e12
    setplot const
    let case = case + 1
  end
end

* report the worse loop of each case
if $errors = 0
  let worse = 0
  if margin[1] < margin[0]
    let worse = 1
  end
  let phase_margin_deg = margin[worse]
  let unity_gain_mhz = unity_mhz[worse]
  let loop_dc_gain_db = dc_gain_db[worse]
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_gain_mhz = $&unity_gain_mhz"
  echo "loop_dc_gain_db = $&loop_dc_gain_db"
  if measured[2] > 0 or measured[3] > 0
    let phase_margin_10x_deg = 1000
    if measured[2] > 0
      let phase_margin_10x_deg = margin[2]
    end
    if measured[3] > 0 and margin[3] < phase_margin_10x_deg
      let phase_margin_10x_deg = margin[3]
    end
    echo "phase_margin_10x_deg = $&phase_margin_10x_deg"
  else
    echo "note: neither loop can carry ten times its cancel current below VDD"
  end
  let worse = 4
  if margin[5] < margin[4]
    let worse = 5
  end
  let phase_margin_held_deg = margin[worse]
  let held_current_ua = bias_ua[worse]
  echo "phase_margin_held_deg = $&phase_margin_held_deg"
  echo "held_current_ua = $&held_current_ua"
end
.endc
.end
