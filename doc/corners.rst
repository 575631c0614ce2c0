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

Every figure on this page is from the schematic with estimated wire loads, at commit 4609a25, whose analog blocks and benches equal those of 5a4902f. The detector's and the oscillator's figures at tt, ss and ff were made the same way, from the headers of the sign-off corners.

.. list-table:: CPU time of one run
   :header-rows: 1

   * - Bench
     - CPU (s)
   * - lf
     - 26 to 30
   * - bias
     - 17 to 18
   * - cml2cmos
     - 2 to 3
   * - outbuf
     - 1 to 2
   * - pfd
     - 15 to 22
   * - vco
     - 320 to 440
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
     - 334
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
     - 0.34
     - 0.60
     - 0.50
     - 0.52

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
     - 2.095
     - 2.308
     - 2.088
     - 2.314
   * - range_high (GHz)
     - at least 2.46
     - 2.511
     - 2.734
     - 2.506
     - 2.742
   * - band_overlap (%)
     - at least 25
     - 52.7
     - 61.4
     - 54.9
     - 60.4
   * - band_tuning (band steps)
     - at least 2
     - 2.05
     - 2.48
     - 2.14
     - 2.45
   * - vco_ripple (mV)
     - at most 8
     - 9.36 (missed)
     - 6.79
     - 7.08
     - 6.49
   * - vco_ripple_shift (ppm)
     - at most 100
     - 93.3
     - 104.8 (missed)
     - 121.3 (missed)
     - 103.5 (missed)
   * - vco_startup_ns (no row)
     -
     - not measured
     - 690
     - 830
     - 715
   * - kvco_low (MHz/V), tt only
     - at least 35
     - 65.0
     - 55.9
     - 55.9
     - 57.9
   * - kvco_high (MHz/V), tt only
     - at most 70
     - 72.0
     - 66.3
     - 60.8
     - 63.9

.. list-table:: Oscillator ripple rows at the sign-off corners (vco bench)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - vco_ripple (mV)
     - at most 8
     - 6.89
     - 5.66
     - 10.13 (missed)
   * - vco_ripple_shift (ppm)
     - at most 100
     - 121.3 (missed)
     - 78.2
     - 181.4 (missed)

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

.. list-table:: Detector reset (pfd bench)
   :header-rows: 1

   * - Corner
     - pfd_reset_ps
     - pfd_path_skew_ps
   * - tt
     - 489
     - 0.4
   * - ss
     - 614
     - 5.0
   * - ff
     - 394
     - -7.2
   * - slow and cold
     - 668
     - 11.9
   * - fast and hot at low supply
     - 463
     - -3.6
   * - passives high, fast
     - 394
     - -7.2
   * - passives low, slow
     - 614
     - 5.0

The detector's reset pulse is 394 to 668 ps over every corner and crossing, against the pfd_reset row of 150 to 250 ps. The reset delay was lengthened to the pump's settling after that row was written, so the row no longer states what the detector is designed for. Its new bound follows from the pump's charge against phase (cp_curve_bend_fc and cp_gear_curve_bend_fc, 0.1 fC), which the detector and pump table below will carry. The ff corner and the crossing with high passives and fast transistors give the same detector figures, and so do ss and the crossing with low passives and slow transistors, because the detector holds no resistor or MIM capacitor and the two pairs differ only in their passives.

.. list-table:: Detector and pump (pfd, cp and pfdcp benches)
   :header-rows: 1

   * - Row
     - Limit
     - slow and cold
     - fast and hot at low supply
     - passives high, fast
     - passives low, slow
   * - pfd_reset (ps)
     - 150 to 250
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
     -
     -
     -
     -

The detector and pump benches at the crossings are not recorded in this table yet.

Misses
------

The oscillator misses a ripple row at every crossing and gives no start-up figure at the slow and cold crossing. The detector's reset is outside its row at every corner. None of these blocks is changed in this run, so every miss is listed under ``crossings`` in signoff/pending with its figure.

Control ripple
   The frequency through the filter stands 104.8, 121.3 and 103.5 ppm above the ideal-source run at the three crossings other than slow and cold, against the 100 ppm of vco_ripple_shift, and the ripple itself reads 9.36 mV at the slow and cold crossing against 8 mV. The worst shift is at the lower reference level, at band 0 in most runs. The same bench misses both rows at tt and ff as well (see the table of ripple rows at the sign-off corners), so the misses are not a property of the crossings alone. With the oscillator of commit defff5c, before its tail mirror was filtered, the bench gives 4.42 mV and 52.1 ppm at tt, so the rise came with the filtered tail. The note on the ripple shift at tt and ff gives what was seen, and the note on the oscillator's control ripple gives the mechanism.

Start-up at slow and cold
   The start-up run ends with the frequency still falling by 6.2 ppm over its last 100 ns, so the oscillator bench stops without vco_startup_ns. The other oscillator figures at this crossing are from a second run of the same bench in which that stop was caught and the remaining figures printed. The start-up bypass opens while the tail gate is still 15 mV below the diode, and the gate then creeps up through the 2 Mohm filter. The cause is set out in the note on the start-up bypass at ss and -40 C.

Detector reset
   The reset pulse reads 394 to 668 ps, outside 150 to 250 ps at tt, ss, ff and every crossing. The pulse was lengthened to the pump's settling after the row was written, so the row must be restated from the pump's charge against phase before it can be judged.
