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

The figures below come from one `signoff run signoff/kemfracsyn.toml` at the tt, ss and ff corners. Every block figure is from its schematic with estimated wire loads; no block is drawn yet, so none comes from an extracted layout. The loop's settling is taken from the settling run, which has the detector, pump, filter and bias on transistors around a behavioural oscillator and divider fitted to the corner's oscillator bench. Counts, correction and power come from the transistor run, which has every block on transistors for ten reference cycles started 100 ps from the lock point.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest output frequency (band 15, vctrl 0.35 V) | 2.34 GHz or lower | 2.197 | 2.093 | 2.311 | oscillator bench, schematic |
| Highest output frequency (band 0, vctrl vdd - 0.35 V) | 2.46 GHz or higher | 2.627 | 2.516 | 2.745 | oscillator bench, schematic |
| Overlap of adjacent bands | 25% or more | 59.9 | 53.9 | 62.6 | oscillator bench, schematic |
| Reference spur | -45 dBc or lower | -102.0 | -101.9 | -96.6 | pump bench in lock with the oscillator's gain, schematic |
| Static phase error | 30 ps or less | 3.5 | 5.0 | 6.6 | pfdcp deck, schematic |
| Static phase error, ten mismatch samples | 30 ps or less | 12.1 (worst) | | | pfdcp deck, schematic |
| Phase error from its final value, last 20 cycles | 20 ps or less | 14.4 | 25.2 (unmet) | 3.3 | settling run, schematic and behavioural |
| Divider cycles miscounted | 0 | 0 | 0 | 0 | transistor run, schematic |
| Correction of a 100 ps error in ten cycles | right sign | 3.4 ps | 2.7 ps | 6.8 ps | transistor run, schematic |
| Power, output loaded | 90 mW or less | 16.6 | | | transistor run, schematic |
| Bandwidth, peaking, jitter, fractional spur, lock time | as specified | not built | | | model |

The oscillator's gain at the lock point of 2.43 GHz is 66 MHz/V at tt, so the pump runs at code 5 (31.5 µA) to hold the nominal loop gain. On one core the settling run took 4.7 minutes of CPU at tt and the transistor run 4.4 minutes, with 3 minutes for the oscillator, pump and filter benches that set them.

The whole loop on transistors, settling over 4 µs, is too slow for the sign-off's budget of 30 minutes a corner. `make loop-whole` runs it outside the sign-off, and its result is given below.

WHOLE_LOOP

## Tools

The sign-off command `signoff` is a tool that the project needs. It judges every row of the specification at the tt, ss and ff corners; its last line is the verdict, and only SIGNOFF PASS is signed off. Open items stand in signoff/pending with their reasons, and the run then ends in SIGNOFF OPEN.

The project also needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, OpenVAF, Yosys with read_slang, the sky130A PDK under $PDK_ROOT, and Python 3 with numpy, scipy, matplotlib and pytest.

## Use

| Command | What it does |
|---|---|
| `make loop` | builds the modulator and the model, runs the whole transistor loop at tt (`CORNER=ss` or `ff` for another corner), prints its lock figures and writes doc/plots/lock_tt.png |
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
