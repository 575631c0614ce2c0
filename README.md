# kemfracsyn

kemfracsyn is a fractional-N clock synthesizer IP for the 2.4 GHz-class ADC of a SKY130 1.8 V mixed-signal chip. It multiplies a 100 MHz reference by N.f = 23.4 to 24.6, giving 2.34 to 2.46 GHz in steps of 100 MHz / 2^24 (5.96 Hz). A MASH 1-1-1 modulator ("A Multiple Modulator Fractional Divider", Miller and Conley, sections II to IV) drives a 16 to 31 multi-modulus divider, and the loop is a type II, third-order charge-pump PLL with a 400 kHz bandwidth.

```
 ref 100 MHz --50 ohm--> pfd --up/dn--> cp --> lf --vctrl--> vco ===+===> outbuf ==> ADC clock (250 fF a side)
                          ^              ^ icp, gear   ^ hold    ^ band |  coil (pi model, outside the block)
                          | div          |             |         |      v
                          |              |             |         |   cml2cmos
                          +-- divider (4 x div23) <----+---------+------+
                                ^ p[3:0], restart
 modulator (rtl/mash.sv), clocked by divclk from the divider
 bias --> currents for every block, and vpre (vsearch, vref or a window edge, by sel1 sel0) for hold
```

The analog blocks are hand-written SPICE subcircuits on the PDK's devices, one block a file under analog/, with junction areas and estimated wire loads. The modulator is synthesisable SystemVerilog under rtl/, and runs inside the transistor loop through ngspice's d_cosim.

## Results

Every figure below comes from the CI run of `.ci/run` at commit 1ec4536 on a clean clone (`signoff run signoff/kemfracsyn.toml`), on the schematics with estimated wire loads. The static phase error rows alone come from runs of `signoff sim signoff/kemfracsyn.toml pfdcp` at tt, ss and ff on the detector and pump of the commit that sized the pump for matching at ss, schematic. The model-agreement row comes from runs of `signoff sim signoff/kemfracsyn.toml loop` at tt, ss and ff with the settling run's filter held until the pump's enable, schematic and behavioural. No block is drawn yet, so none comes from an extracted layout. Bandwidth, peaking, jitter, fractional spur and lock time come from the model, fed by the block benches of the same corner. Jitter is an estimate from device noise (.noise) and the oscillator's impulse sensitivity, because ngspice has no periodic noise analysis.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest output frequency (band 15, vctrl 0.35 V) | 2.34 GHz or lower | 2.190 | 2.088 | 2.300 | oscillator bench, schematic |
| Highest output frequency (band 0, vctrl vdd - 0.35 V) | 2.46 GHz or higher | 2.622 | 2.514 | 2.731 | oscillator bench, schematic |
| Overlap of adjacent bands | 25% or more | 61.4 | 56.2 | 63.1 | oscillator bench, schematic |
| Kvco, highest | 70 MHz/V or less | 64.2 | 69.7 | 67.1 | oscillator bench, schematic |
| Even-harmonic ripple on vctrl | 8 mV or less | 6.28 | 3.71 | 9.41 (unmet) | oscillator bench, schematic |
| Oscillator phase noise at 1 MHz | -112 dBc/Hz or lower | -122.3 | -120.7 | -120.8 | oscillator noise and impulse sensitivity, estimate |
| Reference spur | -45 dBc or lower | -145.6 | -135.1 | -132.3 | pump bench in lock with the oscillator's gain, schematic |
| Closed-loop bandwidth, every band | 0.28 to 0.56 MHz | 0.352 | 0.288 | 0.462 | model |
| Peaking, every band | 2 dB or less | 1.58 | 1.55 | 1.80 | model |
| Jitter, 10 kHz to 50 MHz, worst target | 1.5 ps or less | 0.66 | 0.65 | 0.92 | model, estimate |
| Fractional spur, worst of the fraction set | -40 dBc or lower | -61.0 | -56.1 | -53.0 | model with the measured charge against phase |
| Lock time from enable, worst target | 20 µs or less | 18.0 | 17.9 | 18.0 | model with the logic's RTL |
| Relock after a step across the range | 20 µs or less | 16.1 | 17.8 | 15.6 | model with the logic's RTL |
| Pump charge against phase, bend over ±0.85 ns, normal mode | 0.1 fC or less | 0.049 | 0.032 | 0.068 | pump bench, schematic |
| The same in gear | 0.1 fC or less | 0.65 (unmet) | 1.50 (unmet) | 1.03 (unmet) | pump bench, schematic |
| Pump UP/DN mismatch in gear | 2% or less | 0.63 | 1.99 | 0.39 | pump bench, schematic |
| Detector reset overlap | 415 to 750 ps | 525 | 659 | 423 | detector bench, schematic |
| Static phase error, worst of vsearch and both ends of the lock range (code 8, bias block's current, 200 ps reference edges) | 30 ps or less | 13.3 | 5.0 | 17.5 | pfdcp deck, schematic |
| The same, ten mismatch samples at tt | 30 ps or less | 24.6 (worst) | | | pfdcp deck, schematic |
| The same, ten mismatch samples at ss | 30 ps or less | | 18.2 (worst) | | pfdcp deck, schematic |
| Phase error from its final value, last 20 cycles | 20 ps or less | 0.22 | 0.16 | 0.39 | settling run, schematic and behavioural |
| Drift over the last 2 µs | 1 ppm or less | 0.13 | 0.08 | 0.23 | settling run, schematic and behavioural |
| Model against the settling run, same start | 20% or less | 18.9 | 6.3 | 9.3 | model run against the settling run (signoff sim) |
| Divider cycles miscounted | 0 | 0 | 0 | 0 | settling and transistor runs |
| Pull on a 100 ps error in ten cycles | 1 ps or more | 1.06 | 0.98 (unmet) | 1.69 | transistor run, schematic, read from vctrl |
| Power, output loaded | 90 mW or less | 16.1 | 13.0 | 20.2 | transistor run, schematic |

The loop bench first runs the oscillator, pump, filter and bias benches of its corner, which set the band that the search ends on, the preset control voltage, the oscillator gain and the linear loop. The pump runs at the code that the logic's pump table holds for that band, as in the chip. Three runs then follow, each in a process of its own, because none needs another's result.

- The settling run has the detector, pump, filter and bias on transistors around a behavioural oscillator and divider fitted to the corner's oscillator bench (model/vcodiv.va). The model counts the oscillator's phase, so the run carries no VCO waveform, and its reference has tanh edges with no breakpoints. The modulator's word reaches the model through sources that follow the bit-exact pattern of model/mash.py, so the deck holds no XSPICE device, and every cycle's count is checked against that pattern. Its bias and pump run from the operating point, and the filter is held at the preset through its own hold switches until half a nanosecond after the pump's enable, as the sequencer holds it in every state with the pump off. It starts 100 ps from the lock point and lasts four slow time constants of the corner's linear loop, or longer where the linear loop's own response would still drift by 0.25 ppm over its last two microseconds.
- The model run is the behavioural loop (model/loop.cir) with the same oscillator gain, pump current and filter, started 100 ps from its own lock point and run for the same length.
- The transistor run has every block on transistors for ten reference cycles in one ngspice run. It stops 20 ns after the divider's release with the pump off, the bench predicts the next divider edges and answers with a script that moves the reference's phase and enables the pump half a period before the first compared edge, and the run resumes. The pull on the 100 ps error (loop_correction_ps) is read from vctrl: its change since the enable, integrated and scaled by the corner's Kvco over the locked frequency, over the last three of the ten cycles.

The settling run's final value is the mean of its last microsecond, with nothing extrapolated, and lock_error_ps is the largest distance from it over the last 20 reference cycles. The slope of a straight line over the last two microseconds is printed as lock_drift_ppm, and what the line leaves as lock_wander_ps. model_error_pct is the largest difference between the settling run's and the model's step responses, each taken from its own final value and scaled by its own start. doc/plots/lock_tt.png shows the settling run's response at tt with the model's over it.

In that CI run the loop bench took 30.8, 34.8 and 30.3 CPU minutes of ngspice at tt, ss and ff: the settling runs 19.7, 23.9 and 17.9 minutes for 12.2, 15.3 and 10.6 µs, the transistor runs 8.2, 7.7 and 9.2, and the model runs about 1. The loop runs at band 6 with pump code 5 at tt, band 2 with code 5 at ss and band 10 with code 6 at ff. The corrected error's wander over the last two microseconds of the settling run is 0.49, 0.38 and 0.50 ps peak to peak, where the first settling runs, whose pump stepped by about ±1.5 fC through zero, wandered by about 5 ps. The free oscillator before the pump's enable reads 436, 349 and 430 ppm fast of the locked frequency at tt, ss and ff (loop_free_offset_ppm, transistor run on the schematic), which is the oscillator table's own error at the preset. loop_correction reads 1.06, 0.98 and 1.69 ps, where the linear loop of each corner pulls 1.27, 0.95 and 2.18 ps over the same ten cycles, so the miss at ss belongs to the pump table's code for band 2 at ss. The whole CI run took 37.6 minutes on 8 cores and 170 CPU minutes, over the 150 of its budget (signoff/pending).

The jitter budget at each corner, in rad² at the output from 10 kHz to 50 MHz, with each source through its own loop transfer function (model, estimate, from the same CI run):

| Source | Architecture's budget | tt | ss | ff |
|---|---|---|---|---|
| Oscillator | 1.1e-4 | 6.4e-5 | 2.9e-5 | 1.7e-4 |
| Pump | 4e-5 with the reference | 2.7e-5 | 4.2e-5 | 1.4e-5 |
| Reference at -150 dBc/Hz | | 5.7e-7 | 5.5e-7 | 5.8e-7 |
| Filter resistors | 1.6e-5 | 1.2e-5 | 1.9e-5 | 6.1e-6 |
| Modulator quantization | 3e-7 | 1.6e-7 | 1.0e-7 | 3.5e-7 |
| Total | 1.8e-4 | 1.04e-4 | 9.0e-5 | 1.90e-4 |

The divider and detector's own noise is not estimated yet. The oscillator's share at ff (1.7e-4) is over the architecture's 1.1e-4, and the total (0.92 ps) stays within the 1.5 ps limit and the 1.2 ps stretch. The modulator's limit-cycle spur with the held bit cleared is -69.3 dBc at tt, and -101.0 dBc with it set. doc/plots/phase_noise_tt.png, committed with commit 0a49793 from a blocks run of that time, shows the phase noise by source at tt.

The whole loop on transistors was run once at tt outside the sign-off (`make loop-whole`, commit 7fc7921, whose circuits are those of this commit), with band 6, pump code 5 and vctrl preset to 1.083 V from the loop bench's block part, the start-up bypass on from the operating point, 7 ps steps, the divider released at 130 ns and the first compared edge 133 ps from the final phase. It ran 9.0 µs past the pump's enable in 189 CPU minutes. Before the enable the free oscillator ran 436 ppm fast of the locked frequency at the preset and drifted by 4.2 ppm, so the loop first pulled a frequency error: the corrected error swung to -260 ps at 1.5 µs and then returned along the slow mode (about 2.7 µs), while vctrl fell from 1.083 V to 1.061 V at 2.5 µs and crept back to 1.066 V. It miscounted none of 900 divider cycles and drew 16.1 mW over its last microsecond with the output loaded. It had not fully settled by its end: the last 20 cycles lie within 4.6 ps of the mean of the last microsecond, but the drift over the last 2 µs reads 9.7 ppm against the 1 ppm of the settling run's row, which is the slow mode's tail after the 436 ppm start, and the wander is 4.7 ps peak to peak. doc/plots/lock_whole_tt.png shows the run. Settling to 1 ppm from that start would take about 15 µs, about five CPU hours, and the start offset comes from the table's preset, which the transistor runs of the loop bench read as loop_free_offset_ppm.

## Tools

The sign-off command `signoff` is a tool that the project needs. It judges every row of the specification at the tt, ss and ff corners; its last line is the verdict, and only SIGNOFF PASS is signed off. Open items stand in signoff/pending with their reasons, and the run then ends in SIGNOFF OPEN.

The project also needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, OpenVAF, Yosys with read_slang, the sky130A PDK under $PDK_ROOT, and Python 3 with numpy, scipy, matplotlib and pytest.

## Use

| Command | What it does |
|---|---|
| `make loop` | builds the modulator and the model, runs the loop bench at tt (`CORNER=ss` or `ff` for another corner), prints a line as each run starts and ends, then its rows, met or not, and writes doc/plots/lock_tt.png from the settling run with the model's response over it |
| `make vco-startup` | after a blocks run at the same corner, runs the oscillator's start-up from enable and prints vco_startup_ns and how long the tail gate holds to the diode |
| `make test` | builds everything and runs the unit tests of the measurement code, the modulator and the model, with the RTL lint |
| `make model` | runs the behavioural loop alone |
| `make logic` | runs the logic bench: the logic around a behavioural PLL in Verilator, and its reset test in Icarus |
| `make pump-table` | runs the blocks bench at tt, ss and ff and regenerates rtl/pump_table.svh, centred at tt unless a corner then leaves the bandwidth window or peaks over 2 dB (`PUMP_CORNERS=tt` for the centring alone) |
| `python3 -m model.spur FILE` | prices a charge-against-phase curve (columns mode, lateness_ns, charge_fc) in the nominal loop over the fraction set |
| `make signoff` | runs `signoff run signoff/kemfracsyn.toml`, every bench at every corner |
| `bash .ci/run` | what CI runs: installs the Python packages, `make test`, then the sign-off of every configuration, and prints signoff/pending |

## Files

| Folder | Contents |
|---|---|
| analog/ | the leaf blocks (pfd, cp, lf, vco, coil, cml2cmos, div23, bias, outbuf), the divider chain and the loop top |
| bench/ | ngspice decks of every block and of the loop, with the Python that runs them and turns their waveforms into figures |
| rtl/ | the logic: modulator, sequencer, band search, lock detection, registers and the top, with wrappers for d_cosim |
| model/ | the behavioural loop (Verilog-A oscillator, divider model, the modulator), the linear loop model, the bit-exact modulator model and the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, their inputs in tests/cases/ |
| doc/ | the design review table, the logic's description, failure notes and plots |
