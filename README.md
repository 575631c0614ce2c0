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

The 100 MHz reference enters the detector through 50 ohm. The static phase error figures hold for a reference with 200 ps (10 to 90%) edges through 50 ohm, and slower edges add to them, because the detector's reference inverter is set for equal delay on that edge and div's fast one.

The analog blocks are hand-written SPICE subcircuits on the PDK's devices, one block a file under analog/, with junction areas and estimated wire loads. The modulator is synthesisable SystemVerilog under rtl/, and runs inside the transistor loop through ngspice's d_cosim.

## Results

Every figure below comes from the CI run of `.ci/run` at commit 3813543 on a clean clone (`signoff run signoff/kemfracsyn.toml`), on the schematics with estimated wire loads, and from the logs of that run's benches. No block is drawn yet, so none comes from an extracted layout. Bandwidth, peaking, jitter, fractional spur, lock and relock times come from the model, fed by the block benches of the same corner. Jitter is an estimate from device noise (.noise) and the oscillator's impulse sensitivity, because ngspice has no periodic noise analysis.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest output frequency (band 15, vctrl 0.35 V) | 2.34 GHz or lower | 2.199 | 2.096 | 2.311 | oscillator bench, schematic |
| Highest output frequency (band 0, vctrl vdd - 0.35 V) | 2.46 GHz or higher | 2.625 | 2.518 | 2.734 | oscillator bench, schematic |
| Overlap of adjacent bands | 25% or more | 57.3 | 54.9 | 57.0 | oscillator bench, schematic |
| Kvco at the lock points of 2.34, 2.40 and 2.46 GHz | 35 to 70 MHz/V | 51.3 to 58.3 | | | oscillator bench, schematic, judged at tt |
| Even-harmonic ripple on vctrl | 8 mV or less | 5.22 | 3.11 | 7.78 | oscillator bench, schematic |
| Largest voltage between two terminals of a device (oscillator, converter, buffer) | 1.95 V or less | 1.83 | 1.74 | 1.92 | oscillator, converter and buffer benches, schematic |
| Oscillator phase noise at 1 MHz | -112 dBc/Hz or lower | -122.4 | -120.8 | -120.8 | oscillator noise and impulse sensitivity, estimate |
| Reference spur | -45 dBc or lower | -128.3 | -125.5 | -113.6 | pump bench in lock with the oscillator's gain, schematic |
| Closed-loop bandwidth, every band (nearest a window edge) | 0.28 to 0.56 MHz | 0.464 | 0.464 | 0.509 | model |
| Peaking, every band | 2 dB or less | 1.54 | 1.84 | 1.84 | model |
| Jitter, 10 kHz to 50 MHz, worst target | 1.5 ps or less | 0.60 | 0.69 | 0.81 | model, estimate |
| Fractional spur, worst of the fraction set | -40 dBc or lower | -50.9 | -54.8 | -61.8 | model with the measured charge against phase |
| Lock time from enable, worst target | 20 µs or less | 18.1 | 18.5 | 17.1 | model with the logic's RTL |
| Relock after a step across the range | 20 µs or less | 16.8 | 16.3 | 15.5 | model with the logic's RTL |
| Pump charge against phase, bend over ±0.85 ns, normal mode | 0.1 fC or less | 0.066 | 0.033 | 0.075 | pump bench, schematic |
| The same in gear | 0.1 fC or less | 0.50 (unmet) | 1.02 (unmet) | 0.80 (unmet) | pump bench, schematic |
| Pump UP/DN mismatch in gear | 2% or less | 0.79 | 1.80 | 0.30 | pump bench, schematic |
| Detector reset overlap | 415 to 750 ps | 568 | 707 | 448 | detector bench, schematic |
| Static phase error, worst of vsearch and both ends of the lock range (pump code 8 on the bias block's current, 200 ps reference edges) | 30 ps or less | 13.3 | 5.0 | 17.5 | pfdcp deck, schematic |
| The same, ten mismatch samples at tt | 30 ps or less | 24.6 (worst) | | | pfdcp deck, schematic |
| The same, ten mismatch samples at ss | 30 ps or less | | 18.2 (worst) | | pfdcp deck, schematic |
| Phase error from its final value, last 20 cycles | 20 ps or less | 0.28 | 0.20 | 0.12 | settling run, schematic and behavioural |
| Drift over the last 2 µs | 1 ppm or less | 0.16 | 0.40 | 0.26 | settling run, schematic and behavioural |
| Model against the settling run, same start | 20% or less | 18.9 | 6.3 | 9.3 | model run against the settling run |
| Divider cycles miscounted | 0 | 0 | 0 | 0 | settling and transistor runs |
| Pull on a 100 ps error in ten cycles | 1 ps or more | 1.60 | 1.31 | 1.46 | transistor run, schematic, read from vctrl |
| Free oscillator before the pump's enable, against the locked frequency | within ±100 ppm | 52.9 | 51.4 | 112.6 (unmet) | transistor run, schematic |
| Power, output loaded | 90 mW or less | 17.2 | 14.1 | 21.2 | transistor run, schematic; the row is judged at tt, and ss and ff are read from the loop bench's log |

The loop bench first runs the oscillator, pump, filter and bias benches of its corner, which set the band that the search ends on, the preset control voltage, the oscillator gain and the linear loop. The pump runs at the code that the logic's pump table holds for that band, as in the chip. Three runs then follow, each in a process of its own, because none needs another's result.

- The settling run has the detector, pump, filter and bias on transistors around a behavioural oscillator and divider fitted to the corner's oscillator bench (model/vcodiv.va). The model counts the oscillator's phase, so the run carries no VCO waveform, and its reference has tanh edges with no breakpoints. The modulator's word reaches the model through sources that follow the bit-exact pattern of model/mash.py, so the deck holds no XSPICE device, and every cycle's count is checked against that pattern. Its bias and pump run from the operating point, and the filter is held at the preset through its own hold switches until half a nanosecond after the pump's enable, as the sequencer holds it in every state with the pump off. It starts 100 ps from the lock point and lasts four slow time constants of the corner's linear loop, or longer where the linear loop's own response would still drift by 0.25 ppm over its last two microseconds.
- The model run is the behavioural loop (model/loop.cir) with the same oscillator gain, pump current and filter, started 100 ps from its own lock point and run for the same length.
- The transistor run has every block on transistors for ten reference cycles in one ngspice run. It stops 20 ns after the divider's release with the pump off, the bench predicts the next divider edges and answers with a script that moves the reference's phase and enables the pump half a period before the first compared edge, and the run resumes. The pull on the 100 ps error (loop_correction_ps) is read from vctrl: its change since the enable, integrated and scaled by the corner's Kvco over the locked frequency, over the last three of the ten cycles.

The settling run's final value is the mean of its last microsecond, with nothing extrapolated, and lock_error_ps is the largest distance from it over the last 20 reference cycles. The slope of a straight line over the last two microseconds is printed as lock_drift_ppm, and what the line leaves as lock_wander_ps. model_error_pct is the largest difference between the settling run's and the model's step responses, each taken from its own final value and scaled by its own start. doc/plots/lock_tt.png shows the settling run's response at tt with the model's over it.

In that CI run the loop bench's three runs took 8.7, 10.5 and 9.0 CPU minutes of ngspice at tt, ss and ff: the settling runs 6.1, 7.9 and 5.8 minutes for 11.6, 15.8 and 10.6 µs with their runs with the pump off, the transistor runs 2.2, 2.0 and 2.8, and the model runs 0.4 to 0.6. The loop runs at band 6 with pump code 8 at tt, band 2 with code 7 at ss and band 11 with code 8 at ff. The corrected error's wander over the last two microseconds of the settling run is 0.42, 0.75 and 0.40 ps peak to peak. The free oscillator before the pump's enable reads 52.9, 51.4 and 112.6 ppm fast of the locked frequency at tt, ss and ff (loop_free_offset_ppm, transistor run on the schematic); the miss at ff is listed in signoff/pending. The whole CI run took 18.7 minutes on 8 cores and 92.3 CPU minutes (5,441 s user and 97 s system).

The jitter budget at each corner, in rad² at the output from 10 kHz to 50 MHz at the corner's worst target (2.34, 2.46 and 2.40 GHz), with each source through its own loop transfer function (model, estimate, from the blocks bench of the same CI run):

| Source | Architecture's budget | tt | ss | ff |
|---|---|---|---|---|
| Oscillator | 1.1e-4 | 4.2e-5 | 2.5e-5 | 1.24e-4 |
| Pump | 4e-5 with the reference | 2.7e-5 | 7.1e-5 | 1.7e-5 |
| Reference at -150 dBc/Hz | | 5.8e-7 | 6.9e-7 | 6.8e-7 |
| Filter resistors | 1.6e-5 | 7.1e-6 | 1.7e-5 | 5.0e-6 |
| Modulator quantization | 3e-7 | 2.0e-7 | 1.3e-7 | 4.7e-7 |
| Total | 1.8e-4 | 7.7e-5 | 1.14e-4 | 1.48e-4 |

The divider and detector's own noise is not estimated yet. Three shares exceed the architecture's split: the oscillator's at ff (1.24e-4 against 1.1e-4), the pump's at ss (7.1e-5 against the 4e-5 of pump and reference) and the filter's at ss (1.7e-5 against 1.6e-5). Every total stays under the 1.8e-4 of the budget, and the worst jitter (0.81 ps at ff) within the 1.5 ps limit and the 1.2 ps stretch. The modulator's limit-cycle spur with the held bit cleared is -68.7 dBc at tt, and -100.2 dBc with it set. doc/plots/phase_noise_tt.png shows the phase noise by source at tt and doc/plots/tuning_tt.png the tuning curves of every band at tt, both drawn from the blocks bench's tt folder of the same CI run (`python3 -m model.noise` and `make tuning`), and doc/plots/lock_tt.png is that run's settling plot at tt.

The whole loop on transistors was run once at tt outside the sign-off (`make loop-whole`, commit 7fc7921, on the oscillator and pump table of that commit, before the oscillator was held inside its voltage rating and the pump table moved to codes 7 to 9), with band 6, pump code 5 and vctrl preset to 1.083 V from the loop bench's block part, the start-up bypass on from the operating point, 7 ps steps, the divider released at 130 ns and the first compared edge 133 ps from the final phase. It ran 9.0 µs past the pump's enable in 189 CPU minutes. Before the enable the free oscillator ran 436 ppm fast of the locked frequency at the preset and drifted by 4.2 ppm, so the loop first pulled a frequency error: the corrected error swung to -260 ps at 1.5 µs and then returned along the slow mode (about 2.7 µs), while vctrl fell from 1.083 V to 1.061 V at 2.5 µs and crept back to 1.066 V. It miscounted none of 900 divider cycles and drew 16.1 mW over its last microsecond with the output loaded. It had not fully settled by its end: the last 20 cycles lie within 4.6 ps of the mean of the last microsecond, but the drift over the last 2 µs reads 9.7 ppm against the 1 ppm of the settling run's row, which is the slow mode's tail after the 436 ppm start, and the wander is 4.7 ps peak to peak. doc/plots/lock_whole_tt.png shows the run. Settling to 1 ppm from that start would take about 15 µs, about five CPU hours, and the start offset comes from the table's preset, which the transistor runs of the loop bench read as loop_free_offset_ppm.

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
