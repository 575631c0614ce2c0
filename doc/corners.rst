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

Every figure on this page is from the schematic with estimated wire loads. The oscillator bench was run on the circuits of the commit that moved 3 pF of C2 beside the varactors, with the oscillator's currents from the bias block, under a load of about 12 on 8 cores. The filter bench was run at commit 6a4c08f (main at 539158d merged). The bias, converter, output buffer and divider benches were run at commit 4609a25, and those blocks and their benches are the same at 6a4c08f.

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
     - 380 to 500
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
     - 2.085
     - 2.307
   * - range_high (GHz)
     - at least 2.46
     - 2.516
     - 2.730
     - 2.515
     - 2.734
   * - band_overlap (%)
     - at least 25
     - 55.2
     - 61.8
     - 57.8
     - 61.0
   * - band_tuning (band steps)
     - at least 2
     - 2.16
     - 2.53
     - 2.28
     - 2.49
   * - vco_ripple (mV)
     - at most 8
     - 5.36
     - 3.90
     - 3.24
     - 5.85
   * - vco_ripple_shift (ppm)
     - at most 100
     - 29.9
     - 29.2
     - 21.7
     - 37.4
   * - kvco_low (MHz/V), tt only
     - at least 35
     - 70.4
     - 54.3
     - 63.5
     - 57.5
   * - kvco_high (MHz/V), tt only
     - at most 70
     - 74.0
     - 66.9
     - 69.9
     - 67.7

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
     -
     -
     -
     -

The detector and pump benches at the crossings are not entered in this table yet. The note on the pump at the crossings gives the runs made so far.

Misses
------

Of the blocks in the tables above, one miss remains, the oscillator's start-up at the slow and cold crossing. It is listed under ``crossings`` in signoff/pending with its figure.

Control ripple at slow and cold
   The even-harmonic ripple on vctrl read 8.41 mV here against the 8 mV of vco_ripple with 6 pF beside the varactors. With 9 pF there and C2 cut from 6 to 3 pF, it reads 5.36 mV and its shift 29.9 ppm, and the other three crossings read 3.2 to 5.9 mV.

Start-up at slow and cold
   The start-up run (``python3 -m bench.vco --startup``) stops because the tail gate still stands 3.9 mV below the diode at the end of the record. At 4609a25 the gate was 15 mV short when the bypass opened, because the pass and bypass switches had too little drive to charge it in time, and it then crept up through the 2 Mohm filter. The note on the start-up bypass at ss and -40 C gives those runs.
