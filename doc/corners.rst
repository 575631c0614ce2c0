Corner crossings
================

The sign-off corners pair the slow process with a low supply, 105 C and high resistance and capacitance, and the fast process with a high supply, -40 C and low resistance and capacitance. The supply range of 1.8 V ±5% and the temperature range of -40 to 105 C also allow the four crossings below, where a block can fail although it holds at tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - res_high_po and cap_mim_m3_1
   * - slow and cold
     - ss
     - 1.71
     - -40
     - high
   * - fast and hot at low supply
     - ff
     - 1.71
     - 105
     - low
   * - passives high against fast transistors
     - ff
     - 1.89
     - -40
     - high
   * - passives low against slow transistors
     - ss
     - 1.71
     - 105
     - low

Each block's shortest bench is run once at every crossing, outside CI. The crossings are not corners of the sign-off, so a miss found here is mended in the block and checked again at tt, ss and ff, or listed under ``crossings`` in signoff/pending.

Runs
----

A header is made for each crossing from the one that ``signoff sim signoff/kemfracsyn.toml lf --corner tt`` leaves in its run folder. The process section (``parameters_fet_*`` and ``corners/*.spice`` with its ``specialized_cells.spice``), the resistor and capacitor parameters (``parameters_res_*``, ``parameters_cap_*``), the rescap pair (``rescap/res_*__cap_*.spice`` and its ``__lin`` file), ``.temp`` and ``vdd`` are changed to the crossing's, all from ``libs.tech/combined`` of sky130A. The netlist holds the nine cells of ``analog/`` as the sign-off command writes them. Each bench module (``python3 -m bench.lf`` and so on) is then run with ``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``, ``SIGNOFF_DIR``, ``SIGNOFF_VDD``, ``SIGNOFF_TEMP`` and ``SIGNOFF_CORNER`` set, one ngspice thread each.

Every figure on this page is from the schematic with estimated wire loads. The oscillator and filter benches were run at commit 6a4c08f (main at 539158d merged), with the oscillator whose fixed capacitor is split to vss and whose tail carries 2.4 mA. The bias, converter, output buffer and divider benches were run at commit 4609a25, and those blocks and their benches are the same at 6a4c08f.

.. list-table:: CPU time of one run
   :header-rows: 1

   * - Bench
     - CPU (s)
   * - lf
     - 26 to 33
   * - bias
     - 17 to 18
   * - cml2cmos
     - 2 to 3
   * - outbuf
     - 1 to 2
   * - vco
     - 235 to 285
   * - divider
     - 330 to 400

Results
-------

A figure outside its row is marked as missed. The filter, bias, converter, output buffer and divider chain meet every row at every crossing. The smallest margin is the gear switch at the slow and cold crossing (557 ohm against 650 ohm). The oscillator gain rows hold at tt alone, so the gains are printed for reference.

.. list-table:: Filter (lf bench)
   :header-rows: 1

   * - Row
     - Limit
     - slow and cold
     - fast and hot at low supply
     - passives high, fast
     - passives low, slow
   * - lf_hold_settle (ns)
     - at most 500
     - 335
     - 348
     - 293
     - 260
   * - lf_gear_resistance (ohm)
     - at most 650
     - 557
     - 242
     - 157
     - 322
   * - lf_release_step (mV)
     - at most 20
     - 0.33
     - 0.58
     - 0.47
     - 0.49

.. list-table:: Bias (bias bench)
   :header-rows: 1

   * - Row
     - Limit
     - slow and cold
     - fast and hot at low supply
     - passives high, fast
     - passives low, slow
   * - bias_startup (failures)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bias_edge_low (mV inside)
     - 0 to 50
     - 3.4
     - 2.6
     - 40.8
     - 2.9
   * - bias_edge_high (mV inside)
     - 0 to 50
     - 2.6
     - 3.2
     - 39.3
     - 3.3

.. list-table:: Converter and output buffer (cml2cmos and outbuf benches)
   :header-rows: 1

   * - Row
     - Limit
     - slow and cold
     - fast and hot at low supply
     - passives high, fast
     - passives low, slow
   * - cml2cmos_duty (%)
     - 45 to 55
     - 53.98
     - 52.64
     - 47.60
     - 53.20
   * - outbuf_swing (mVppd)
     - at least 600
     - 1439
     - 951
     - 1464
     - 1025
   * - outbuf_duty (%)
     - 47 to 53
     - 49.94
     - 49.98
     - 49.94
     - 49.98

.. list-table:: Oscillator with its coil (vco bench)
   :header-rows: 1

   * - Row
     - Limit
     - slow and cold
     - fast and hot at low supply
     - passives high, fast
     - passives low, slow
   * - range_low (GHz)
     - at most 2.34
     - 2.090
     - 2.303
     - 2.084
     - 2.308
   * - range_high (GHz)
     - at least 2.46
     - 2.513
     - 2.731
     - 2.509
     - 2.739
   * - band_overlap (%)
     - at least 25
     - 54.3
     - 61.8
     - 56.7
     - 61.2
   * - band_tuning (band steps)
     - at least 2
     - 2.14
     - 2.53
     - 2.23
     - 2.50
   * - vco_ripple (mV)
     - at most 8
     - 8.41 (missed)
     - 5.41
     - 5.81
     - 7.26
   * - vco_ripple_shift (ppm)
     - at most 100
     - 45.8
     - 41.3
     - 37.8
     - 49.4
   * - kvco_low (MHz/V), tt only
     - at least 35
     - 68.5
     - 54.3
     - 59.7
     - 59.4
   * - kvco_high (MHz/V), tt only
     - at most 70
     - 72.5
     - 67.2
     - 63.5
     - 62.8

.. list-table:: Divider chain (divider bench)
   :header-rows: 1

   * - Row
     - Limit
     - slow and cold
     - fast and hot at low supply
     - passives high, fast
     - passives low, slow
   * - divider_count (errors)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - divider_late_word (errors)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - divclk_delay (VCO periods)
     - 1 to 2
     - 1.50
     - 1.39
     - 1.30
     - 1.54

.. list-table:: Detector and pump (pfd, cp and pfdcp benches)
   :header-rows: 1

   * - Row
     - Limit
     - slow and cold
     - fast and hot at low supply
     - passives high, fast
     - passives low, slow
   * - pfd_reset (ps)
     - 415 to 750
     -
     -
     -
     -
   * - pfd skew (ps)
     - -20 to 20
     -
     -
     -
     -
   * - cp_matching (%)
     - at most 2
     -
     -
     -
     -
   * - cp matching in gear (%)
     - at most 2
     -
     -
     -
     -
   * - cp_steps (%)
     - at most 3
     -
     -
     -
     -
   * - cp_curve_bend_fc (fC)
     - at most 0.1
     -
     -
     -
     -
   * - cp_gear_curve_bend_fc (fC)
     - at most 0.1
     -
     -
     -
     -
   * - static_phase_error (ps)
     - at most 30
     - 33.7 (missed)
     -
     -
     -
   * - static phase error, ten mismatch samples (ps)
     - at most 30
     - 49.7 (missed)
     -
     -
     -

The static phase error at the slow and cold crossing comes from the pfdcp deck run there with the crossing's header, at this commit's detector and pump, nominal and with the ten fixed seeds of the sign-off; both figures are the worst of the deck's three levels, and both lie at the top of the lock range, where the pump's nfet steering switches have the least gate drive. The other detector and pump benches at the crossings are not entered in this table yet. The note on the pump at the crossings gives the runs made so far.

Misses
------

Of the blocks in the tables above, four misses remain, all at the slow and cold crossing: two in the oscillator and the static phase error with and without mismatch. Neither block is changed for them here, and all are listed under ``crossings`` in signoff/pending with their figures.

Control ripple at slow and cold
   The even-harmonic ripple on vctrl reads 8.41 mV against the 8 mV of vco_ripple, while the shift that it causes is 45.8 ppm against 100 ppm. The same bench at 4609a25, before the tank's fixed capacitor was split to vss and the tail cut to 2.4 mA, read 9.36 mV and 93.3 ppm here and missed vco_ripple_shift at the other three crossings (104.8, 121.3 and 103.5 ppm).

Start-up at slow and cold
   The start-up run (``python3 -m bench.vco --startup``) stops because the tail gate still stands 3.9 mV below the diode at the end of the record. At 4609a25 the gate was 15 mV short when the bypass opened, because the pass and bypass switches had too little drive to charge it in time, and it then crept up through the 2 Mohm filter. The note on the start-up bypass at ss and -40 C gives those runs.
