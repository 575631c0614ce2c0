.subckt bias en sel1 sel0 vpre ibias_cp ibias_vco ibias_cml ibias_buf vdd vss

* power-down
* every nfet source returns through the footer, and en low opens every path to vss
* with en low, vpre is undriven and drifts toward vdd through leakage
xfooter vss_gated en vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48  $ 3 ohm for under 1 mV of drop, 0.2 pF of gate on en
xoff_pbias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum switch, holds the mirrors at zero current

* threshold-referenced core
xcore_p1 fgate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ lvt and wide to hold vsg near 0.8 V at ss and -40 C, leaving core_m2 its drain headroom
xcore_p2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ lvt for headroom at 1.71 V, the 10 uA unit of every pfet mirror
xcore_m1 fgate rtop vss_gated vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ biased near its zero temperature coefficient at 10 uA, since its vgs sets icp times r1
xcore_m2 pbias fgate rtop vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ lvt follower, wide for a low vgs under core_p1
* rcore is one piece of the summed length of twelve 6.5 kohm units. with one contact head against the
* two of r1, its ratio to r1 still holds within 0.3% at ss and ff.
xrcore rtop vss_gated vss sky130_fd_pr__res_high_po_0p35 l=77.43  $ 78 kohm, four times r1 at its width

* start-up
* the source on rtop limits the kick to what rcore passes, below the final current, and turns the
* device off once rtop is up. what it leaks runs beside core_m2 and leaves the current unchanged.
xstart pbias tap_search rtop vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt and short for gate drive at ss and -40 C

* delivered currents
xout_cp ibias_cp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ lvt to mirror core_p2, 1 unit, 10 uA
xout_vco ibias_vco pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=10 m=10  $ lvt to mirror core_p2, 10 units, 100 uA
xout_cml ibias_cml pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=5 m=5  $ lvt to mirror core_p2, 5 units, 50 uA
xout_buf ibias_buf pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=5 m=5  $ lvt to mirror core_p2, 5 units, 50 uA

* nfet bias line
xn_source nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt to mirror core_p2, half unit, 5 uA
xn_diode nbias nbias vss_gated vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one output unit at 5 uA, so that twelve units carry 60 uA quiescent

* divider, 180 kohm
* a divider cannot hold the edge taps a fixed 0.35 V from the rails, so they are set 3 mV inside the
* matched window at 1.71 V and lie further inside at higher supplies. an edge race then never holds
* vctrl where the pump's matching is not checked.
xrdiv_top vdd tap_high vss sky130_fd_pr__res_high_po_0p35 l=36.19  $ 37.0 kohm
xrdiv_high tap_high tap_search vss sky130_fd_pr__res_high_po_0p35 l=26.15  $ 27.0 kohm
xrdiv_mid tap_search tap_ref vss sky130_fd_pr__res_high_po_0p35 l=25.18  $ 26 kohm of 180 kohm gives 0.26 V at 1.8 V
xrdiv_low tap_ref tap_low vss sky130_fd_pr__res_high_po_0p35 l=52.16  $ 52.9 kohm, with 1 mV for the buffer's offset at vref
xrdiv_bot tap_low vss_gated vss sky130_fd_pr__res_high_po_0p35 l=36.39  $ 37.2 kohm

* tap selector: sel0 picks within each pair, sel1 between the pairs
xisel0n sel0b sel0 vss_gated vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisel0p sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xisel1n sel1b sel1 vss_gated vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisel1p sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtsn tap_search sel0b pick_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a few kohm against the 40 kohm of a tap
xtsp tap_search sel0 pick_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrn tap_ref sel0 pick_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrp tap_ref sel0b pick_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtln tap_low sel0b pick_edge vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtlp tap_low sel0 pick_edge vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthn tap_high sel0 pick_edge vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthp tap_high sel0b pick_edge vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtmn pick_mid sel1b vset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtmp pick_mid sel1 vset vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xten pick_edge sel1 vset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtep pick_edge sel1b vset vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset buffer
* out_n is driven from pre_gp through cpre_gn and takes its level from nbias through rpre_gn,
* so both output gates move together on a step
xpre_inm pre_d pre_out pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2  $ lvt, keeps the tail saturated from vref up
xpre_inp pre_gp vset pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2  $ pair of inm
xpre_tail pre_tail nbias vss_gated vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4  $ four units of n_diode, 20 uA for a fast recovery of pre_gp after slewing
xpre_load_d pre_d pre_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2  $ lvt and wide to set pre_d near the level of pre_gp, short for a mirror pole near 100 MHz
xpre_load pre_gp pre_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2  $ pair of load_d
xpre_out_p pre_out pre_gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=12 m=12  $ lvt, twelve units for mA into the hold load
xpre_out_n pre_out pre_gn vss_gated vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=24 m=24  $ 24 units of n_diode, for 2 mA down into the hold load at ss

* pfet pair for the low edge
* the nfet pair's tail runs out of headroom near 0.35 V, so a pfet pair takes over there. both of its
* currents are mirrored into pre_gp with the sign of the nfet pair's.
xpre_pinm pre_pm pre_out pre_ptail pre_ptail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2  $ lvt, on up to about vdd - 0.6 V
xpre_pinp pre_pp vset pre_ptail pre_ptail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2  $ pair of pinm
xpre_ptail pre_ptail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=2 m=2  $ two units of core_p2, 20 uA
xpre_pmd pre_pm pre_pm vss_gated vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2  $ two units of n_diode at 10 uA
xpre_pmo pre_gp pre_pm vss_gated vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2  $ sinks the vpre side from pre_gp
xpre_ppd pre_pp pre_pp vss_gated vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2  $ as pmd
xpre_ppo pre_pf pre_pp vss_gated vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2  $ as pmo
xpre_pfd pre_pf pre_pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2  $ as load_d
xpre_pfo pre_gp pre_pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2  $ returns the vset side into pre_gp
xcpre pre_out pre_gp sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ 0.4 pF miller, 43 to 56 degrees of phase margin unloaded and 51 to 71 with the hold load
xcpre_gn pre_gp pre_gn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 1 pF against 0.2 pF of out_n gate
xriso pre_out vpre vss sky130_fd_pr__res_high_po_5p73 l=1.0  $ 130 ohm, whose zero with the hold load lifts the phase margin from 25 to 55 degrees
* rpre_gn sets how long pre_gn remembers a step. at 100 kohm the pull-down faded during the step and
* settling took 550 ns, and at 500 kohm the charge left on cpre_gn shifted the quiescent current for
* a microsecond, which left a 1 mV tail.
xrpre_gn pre_gn nbias vss sky130_fd_pr__res_high_po_0p35 l=200.3  $ 200 kohm

* wire loads
cwpbias pbias vss 30f
cwnbias nbias vss 20f
cwvpre vpre vss 20f
cwpre_out pre_out vss 5f
cwvset vset vss 5f
cwcp ibias_cp vss 30f
cwvco ibias_vco vss 30f
cwcml ibias_cml vss 30f
cwbuf ibias_buf vss 30f

.ends bias
