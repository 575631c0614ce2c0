# Loop: a divider model that counts phase in the settling run

The settling run used to carry the behavioural oscillator's 2.4 GHz clock into a divider in d_cosim through an adc_bridge. Every VCO edge was a bridge event, and the oscillator's step bound alone asked for 9,700 time points a microsecond. The run now uses vcodiv (model/vcodiv.va), one Verilog-A module for the oscillator and the divider, in which no VCO waveform exists.

## Operation

The oscillator's phase is kept in VCO cycles, as f0 times the time since release plus the integral of kvco (vctrl - v0), so the integrated state stays small. Two registers, one for even and one for odd divider cycles, each hold the VCO count at which their cycle starts (modulo 64) and its modulus. A divider edge falls where the phase reaches the start of the next cycle, so the edge time is exact for any sequence of moduli and needs no blending across the crossing. div is high for the first VCO cycle of a divider cycle. The model has no divclk, because the settling deck drives p from sources (see the note on the settling run's CPU time).

A register is loaded while the other register's cycle is between 6 and 14 VCO cycles old. It takes its modulus from p, which must hold the word of the cycle after next all through the window, and its start from the other register's start and modulus. Each register bit is an internal node that tracks its target through a 0.2 ns time constant while its window is open and holds while it is closed. Its storage is 1e-18 F, so that its current drops below abstol soon after a load and the load sets no time steps. Every bit is read through a threshold that saturates to exactly 0 or 1, and all bits that change move along the same exponential, so a register passes straight from its old value to its new one. Everything a register drives is gated off while it loads.

Restart holds the phase 3 VCO cycles into an odd cycle of modulus 34, so the first edge after release comes 31 VCO cycles after the middle of the restart ramp, as with the transistor chain. The modulus output carries the modulus in use, and the bench reads it in the middle of each divider cycle as that cycle's count.

The model bounds the step to 0.1 VCO cycle from 0.2 VCO cycle before each rise of div to 0.2 after its fall, so the detector sees every pulse, and puts no point on an edge. The phase output runs through zero at every divider edge at one unit a VCO cycle and rests at 5 away from the edges. The bench reads each edge from it by linear interpolation between the two points around the crossing, which must both lie within 3 of zero. The reference is a second module (reference) with tanh edges of the same 10-90% time as a 200 ps ramp. It bounds the step to trise/8 across its rising edge and trise/4 across its falling one, and puts no breakpoint in the run.

| Port | Direction | Use |
|---|---|---|
| vctrl | in | control voltage, f = f0 + kvco (vctrl - v0) |
| restart | in | holds the divider while high |
| p3 to p0 | in | modulus word, 16 + p, read through vdd/2 |
| div | out | detector input, high for one VCO cycle from each divider edge |
| modulus | out | modulus of the cycle in progress, in volts |
| phase | out | VCO cycles from the nearest divider edge within 4 of it, 5 elsewhere |

## Hazards met

A point placed only just past a div edge sometimes landed a few fs short of it, and the next point came after the pulse had ended, so a whole div pulse was lost. Guard points 0.1 ps either side of each edge replaced it, and the phase output has since replaced the guard points.

ngspice takes the steps across the restart ramp by backward Euler, which moved the integral of the restart input by half a step, 0.4 to 1.4 ps from run to run. The start run and the settling run then began up to 1.4 ps apart. Restart is now taken as a smooth step over the middle tenth of its swing under 0.02 ps steps, which costs about 650 time points once in each run. A constant 0.1 ps advance of every edge against the ideal remains in the model's own test and is not explained.

The register nodes had no DC path when neither loaded nor restarted, and the operating point failed in source stepping with a singular matrix. A weak pull of each bit towards its own reading now defines them.

## Figures

The old deck (behavioural oscillator and d_cosim divider, pulse reference) and the new one were run at tt for 2 µs after the pump was enabled, both aligned to start 100 ps from the lock point, on the schematics of commit c7c3ef9 with the block figures of one tt run of bench loop on them (pump code 5, vstart 1.0916 V, kvco 61.7 MHz/V). Neither run miscounted a cycle, and the counts and the moduli read from p agreed cycle by cycle. The corrected errors of the two runs differ by at most 0.48 ps over the 200 cycles (mean -0.23 ps), and their means over the last 100 cycles by 0.37 ps. The shape of the reference edges matters at this level. A reference with straight 200 ps ramps and rounded corners, in place of tanh edges, moved the corrected error by up to 1.1 ps by the end of the same run.

| Run at tt, 2 µs after enable | CPU min per µs | Time points per µs |
|---|---|---|
| old deck | 4.0 | 35,400 |
| new deck | 2.8 | 29,400 |

The CPU times were taken on the shared machine under a similar load from the other work on it. Of the 296 time points in each reference cycle, 206 lie in the 2.5 ns around the rising reference edge, where the detector and pump switch, and 50 around the falling edge. Each costs about 5.7 ms, nearly all of it in the 231 MOSFETs of bias, detector, pump and filter. The run therefore stays at about three times the target of 1 CPU minute a simulated microsecond.

Over four slow time constants the new deck ran 11 µs after enable at tt in 30.3 CPU minutes (2.7 a microsecond, 29,300 time points a microsecond) and miscounted none of 1,099 cycles. The bench's present estimator read a final error of 5.55 ps and a lock error of 0.67 ps, and the corrected error's mean over the last microsecond was 4.90 ps. At ss (pump code 3, vstart 1.0287 V, kvco 66.4 MHz/V, same circuits) it ran 15 µs in 40.8 CPU minutes (2.7 a microsecond, 29,300 time points a microsecond), miscounted none of 1,499 cycles, and read a final error of 9.94 ps, a lock error of 0.45 ps and a last-microsecond mean of 9.45 ps. With the start run of about 0.4 CPU minutes, the settling run alone therefore takes about 31 minutes at tt and 41 at ss, against the loop bench's 30 minutes a corner.
