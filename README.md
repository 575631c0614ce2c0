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

The block and model figures below come from single-bench runs on the schematics with estimated wire loads at commit 5a92118, the first with the oscillator bench fed by the bias block (`signoff sim signoff/kemfracsyn.toml blocks --corner tt,ss,ff`). The pfdcp figures come from runs at commit 539158d, whose detector and pump are unchanged. The loop figures at tt and ff come from `signoff sim signoff/kemfracsyn.toml loop` runs at commit 5a92118, which still had the settling deck of main before its CPU changes. At ss only the transistor run was made at that commit, driven outside `signoff sim` with the blocks bench's ss figures, and the settling and model figures at ss come from a loop bench run at commit 73c3da5 on the oscillator bench with ideal currents. No block is drawn yet, so none comes from an extracted layout. Bandwidth, peaking, jitter, fractional spur and lock time come from the model, fed by the block benches of the same corner. Jitter is an estimate from device noise (.noise) and the oscillator's impulse sensitivity, because ngspice has no periodic noise analysis.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest output frequency (band 15, vctrl 0.35 V) | 2.34 GHz or lower | 2.190 | 2.088 | 2.300 | oscillator bench, schematic |
| Highest output frequency (band 0, vctrl vdd - 0.35 V) | 2.46 GHz or higher | 2.622 | 2.514 | 2.731 | oscillator bench, schematic |
| Overlap of adjacent bands | 25% or more | 61.4 | 56.3 | 63.0 | oscillator bench, schematic |
| Kvco, highest | 70 MHz/V or less | 64.3 | 69.7 | 67.1 | oscillator bench, schematic |
| Even-harmonic ripple on vctrl | 8 mV or less | 6.28 | 3.70 | 9.40 (unmet) | oscillator bench, schematic |
| Oscillator phase noise at 1 MHz | -112 dBc/Hz or lower | -122.3 | -120.8 | -120.8 | oscillator noise and impulse sensitivity, estimate |
| Reference spur | -45 dBc or lower | -145.6 | -135.1 | -132.3 | pump bench in lock with the oscillator's gain, schematic |
| Closed-loop bandwidth, every band | 0.28 to 0.56 MHz | 0.352 | 0.287 | 0.462 | model |
| Peaking, every band | 2 dB or less | 1.58 | 1.55 | 1.80 | model |
| Jitter, 10 kHz to 50 MHz, worst target | 1.5 ps or less | 0.66 | 0.65 | 0.91 | model, estimate |
| Fractional spur, worst of the fraction set | -40 dBc or lower | -61.0 | -56.1 | -53.1 | model with the measured charge against phase |
| Lock time from enable, worst target | 20 µs or less | 18.0 | 18.4 | 18.0 | model with the logic's RTL |
| Relock after a step across the range | 20 µs or less | 16.1 | 17.8 | 15.6 | model with the logic's RTL |
| Pump charge against phase, bend over ±0.85 ns, normal mode | 0.1 fC or less | 0.049 | 0.032 | 0.068 | pump bench, schematic |
| The same in gear | 0.1 fC or less | 0.65 (unmet) | 1.50 (unmet) | 1.03 (unmet) | pump bench, schematic |
| Pump UP/DN mismatch in gear | 2% or less | 0.63 | 1.99 | 0.39 | pump bench, schematic |
| Detector reset overlap | 415 to 750 ps | 525 | 659 | 423 | detector bench, schematic |
| Static phase error | 30 ps or less | 2.3 | 11.7 | 12.4 | pfdcp deck, schematic |
| Static phase error, ten mismatch samples at tt | 30 ps or less | 24.1 (worst) | | | pfdcp deck, schematic |
| Phase error from its final value, last 20 cycles | 20 ps or less | 0.06 | 0.12 | 0.25 | settling run, schematic and behavioural |
| Drift over the last 2 µs | 1 ppm or less | 0.24 | 0.30 | 0.10 | settling run, schematic and behavioural |
| Model against the settling run, same start | 20% or less | 8.6 | 6.9 | 10.7 | model run against the settling run |
| Divider cycles miscounted | 0 | 0 | 0 | 0 | settling and transistor runs |
| Pull on a 100 ps error in ten cycles | 1 ps or more | 1.13 | 0.82 (unmet) | 1.95 | transistor run, schematic, read from vctrl |
| Power, output loaded | 90 mW or less | 16.1 | 13.0 | 20.2 | transistor run, schematic |

The loop bench first runs the oscillator, pump, filter and bias benches of its corner, which set the band that the search ends on, the preset control voltage, the oscillator gain and the linear loop. The pump runs at the code that the logic's pump table holds for that band, as in the chip. Three runs then follow, each in a process of its own, because none needs another's result.

- The settling run has the detector, pump, filter and bias on transistors around a behavioural oscillator and divider fitted to the corner's oscillator bench (model/vcodiv.va). The model counts the oscillator's phase, so the run carries no VCO waveform, and its reference has tanh edges with no breakpoints. The modulator's word reaches the model through sources that follow the bit-exact pattern of model/mash.py, so the deck holds no XSPICE device, and every cycle's count is checked against that pattern. It starts 100 ps from the lock point and lasts four slow time constants of the corner's linear loop, or longer where the linear loop's own response would still drift by 0.25 ppm over its last two microseconds.
- The model run is the behavioural loop (model/loop.cir) with the same oscillator gain, pump current and filter, started 100 ps from its own lock point and run for the same length.
- The transistor run has every block on transistors for ten reference cycles in one ngspice run. It stops 20 ns after the divider's release with the pump off, the bench predicts the next divider edges and answers with a script that moves the reference's phase and enables the pump half a period before the first compared edge, and the run resumes. The pull on the 100 ps error (loop_correction_ps) is read from vctrl: its change since the enable, integrated and scaled by the corner's Kvco over the locked frequency, over the last three of the ten cycles.

The settling run's final value is the mean of its last microsecond, with nothing extrapolated, and lock_error_ps is the largest distance from it over the last 20 reference cycles. The slope of a straight line over the last two microseconds is printed as lock_drift_ppm, and what the line leaves as lock_wander_ps. model_error_pct is the largest difference between the settling run's and the model's step responses, each taken from its own final value and scaled by its own start. doc/plots/lock_tt.png shows the settling run's response at tt with the model's over it.

In the runs at commit 5a92118 the settling run took 43.6 and 36.9 CPU minutes at tt and ff, the transistor run 6.6, 8.0 and 8.2 at tt, ss and ff, and the model run about 1. The settling deck has since lost its XSPICE device and its forced points and runs at trtol=1.5 with device bypass (doc/notes/loop-settle-cpu.md), and a loop bench run at ff at commit c56fa97 took 17.3 CPU minutes for its 10.2 µs settling run, with every loop row met (lock error 0.28 ps, model agreement 10.1%). CI's total is still over its budget (see signoff/pending). The oscillator in the transistor runs used to start about 770 ppm from the frequency that the oscillator bench's table gives at the preset. Three faults of the benches caused it, each described in its own note: the oscillator bench fed the oscillator from ideal currents where the loop feeds it from the bias block, both decks started the oscillator from the operating point with its start-up bypass already open, and the transistor deck stepped at 8.19 ps against the oscillator bench's 7 ps. With these mended, the free oscillator before the pump's enable reads 203 ppm fast at tt, 211 ppm fast at ss and 26 ppm fast at ff (loop_free_offset_ppm, transistor run on the schematic), which is the table's own error at the preset. loop_correction then reads 1.13 ps at tt, 0.815 ps at ss and 1.95 ps at ff, where the linear loop of each corner pulls 1.28, 0.80 and 2.17 ps over the same ten cycles, so the miss at ss belongs to the loop's gain at ss. The ss figures come from the loop bench's transistor run driven outside `signoff sim` with the blocks bench's ss figures. At ff the whole loop bench met every row (lock error 0.25 ps, drift 0.10 ppm, model agreement 10.7%, no miscounted cycle, 20.2 mW).

The jitter budget at each corner, in rad² at the output from 10 kHz to 50 MHz, with each source through its own loop transfer function (model, estimate, blocks bench runs at commit 539158d with the oscillator bench on ideal currents):

| Source | Architecture's budget | tt | ss | ff |
|---|---|---|---|---|
| Oscillator | 1.1e-4 | 6.8e-5 | 3.7e-5 | 1.4e-4 |
| Pump | 4e-5 with the reference | 2.6e-5 | 4.5e-5 | 1.5e-5 |
| Reference at -150 dBc/Hz | | 5.6e-7 | 5.8e-7 | 6.3e-7 |
| Filter resistors | 1.6e-5 | 1.2e-5 | 2.0e-5 | 6.6e-6 |
| Modulator quantization | 3e-7 | 1.5e-7 | 9.2e-8 | 4.1e-7 |
| Total | 1.8e-4 | 1.07e-4 | 1.03e-4 | 1.62e-4 |

The divider and detector's own noise is not estimated yet. The modulator's limit-cycle spur with the held bit cleared is -69.6 dBc at tt, and -101.2 dBc with it set. doc/plots/phase_noise_tt.png shows the phase noise by source at tt.

The whole loop on transistors was run once at tt outside the sign-off, on the circuits of commit e105f35 with its single loop enable held high from the operating point, band 6, pump code 5, vctrl preset to 1.092 V, the divider released at 150 ns and the first compared edge 100 ps from the lock point. It was ended 6.03 µs after the pump's enable, after 137 CPU minutes. Before the enable the oscillator ran 769 ppm below the locked frequency and was still drifting up by about 10 ppm in 20 ns. The loop raised vctrl by 31 mV in the first 1.75 µs while the corrected error rose to about 480 ps near 1 µs and then fell. It miscounted none of 602 divider cycles and drew 16.4 mW over its last microsecond with the output loaded. It had not settled: the drift over the last 2 µs is -56.6 ppm, the lock error over the last 20 cycles 20.6 ps from the mean of the last microsecond, and the wander 15.2 ps peak to peak, and vctrl kept falling by 0.3 to 0.4 mV every 100 ns to the end, which reads as the oscillator speeding up at a fixed control. doc/plots/lock_whole_tt.png shows the run. `make loop-whole` runs the same start with the separate enables, the start-up bypass on at the start, 7 ps steps and the divider released at 130 ns, for 6.5 µs past the enable, which takes two to three CPU hours.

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
| `make pump-table` | runs the blocks bench at tt, ss and ff and regenerates rtl/pump_table.svh, centred at tt unless a corner then leaves the bandwidth window (`PUMP_CORNERS=tt` for the centring alone) |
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
