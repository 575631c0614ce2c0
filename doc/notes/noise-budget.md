# Noise budget

The jitter row is estimated by the model (model/noise.py) at every corner, as the last step of the blocks bench. ngspice has no periodic noise analysis and its devices are silent in transient, so every density, every term and the jitter below are estimates from simulated sensitivities and device noise. Each source is carried to the output through its own transfer function of the loop, never through a cut at the bandwidth, and the variance is twice the integral of L(f) from 10 kHz to 50 MHz. `jitter_ps` is the worst of the lock targets 2.34, 2.40 and 2.46 GHz.

The loop at each target is model/linear.py's Loop with the pump current that the pump bench gives for the code of the logic's pump table at the lock band, the oscillator's gain at the lock point of the corner's oscillator table, R1 and R3 from the filter bench, and C1 to C3 from the filter bench once it prints them (the architecture's 180 pF, 6 pF and 1.5 pF until then).

## Sources

| Source | Density | To the output |
|---|---|---|
| Oscillator | impulse sensitivity and .noise over the cycle (below), at the 2.40 GHz lock point, scaled as the carrier squared to the other targets | 1/(1+G) |
| Pump | .noise of the output current with UP and DN both on, at the lock voltage and the table's code, gated by its duty | (2π/Icp)² and N G/(1+G) |
| Reference | a floor of -150 dBc/Hz | N G/(1+G) |
| Filter | thermal voltages of R1 and R3 at the corner's temperature, each through its own transfer to vctrl, then Kvco/f | 1/(1+G) |
| Modulator | equation 14 of "A Multiple Modulator Fractional Divider" (Miller and Conley, section II), m = 3 | G/(1+G) |

The pump's duty is the detector's reset overlap (pfd_reset_ps) plus half the mean distance of the divider edge from the reference edge over the modulator's pattern, over the reference period. The gated density is the on-state density times the duty squared at low offsets, plus the density near every harmonic of the reference folded down with the pulse train's weights, so white noise keeps the duty and flicker noise its square. The pump and the oscillator both take their bias currents from the bias block, so its noise is included.

## Oscillator

Twenty charge kicks of 40 fC, 3 ns apart, alternate between tankp and tankn and walk once round the cycle. The oscillator runs at the band and control voltage where the loop locks 2.40 GHz at the corner, with vctrl driven through the filter, the converter and the output buffer (250 fF a side) as loads, and 200 time steps a cycle. The crossings are fitted as one drift polynomial plus a step at each kick, leaving out 1.5 ns after each kick for the amplitude to recover (see noise-kick-drift.md), and the steps give the impulse sensitivity as a Fourier series of four harmonics. The tank is symmetric, so a kick into tankn at phase x is a kick into tankp at x + π. After the kicks, a 90 µA step of tail current gives the sensitivity's static DC part, which is used for flicker noise (see noise-isf-dc.md).

The tank is then held at 16 instants of a cycle before the first kick, and .noise gives each generator's current into tankp, into tankn and into both, at the carrier for white noise and at 1/10,000 and 1/1,000 of it for flicker. White noise is weighted by the sensitivity squared and averaged over the cycle. Flicker is weighted by the signed sensitivity, averaged over the cycle, then squared, so it up-converts through the DC part. The filter's devices are left out here because the filter is a source of its own. The kicked transient carries the bias block's currents from the operating point as ideal sources, and the held states are set with alter. At commit 30a9328 the noise step's decks took 59 s of CPU at tt, 63 s at ss and 64 s at ff, most of it in the kicked transient.

## Results

From `signoff sim signoff/kemfracsyn.toml blocks` at each corner, on the schematics with wire loads. Terms are in rad² at the worst target.

| Figure | Budget | tt | ss | ff |
|---|---|---|---|---|
| L(1 MHz) of the oscillator (dBc/Hz) | -112 | -101.3 | -109.8 | -96.7 |
| Worst target (GHz) | | 2.34 | 2.40 | 2.46 |
| Oscillator | 1.1e-4 | 5.04e-3 | 6.28e-4 | 1.70e-2 |
| Pump | 4e-5 with the reference | 1.45e-5 | 1.53e-5 | 1.70e-5 |
| Reference | | 5.1e-7 | 6.0e-7 | 5.4e-7 |
| Filter resistors | 1.6e-5 | 2.29e-5 | 3.74e-5 | 2.09e-5 |
| Modulator | 3e-7 | 2.7e-7 | 2.5e-7 | 3.6e-7 |
| Divider and detector | 1e-5 | not estimated | not estimated | not estimated |
| Total | 1.8e-4 | 5.08e-3 | 6.82e-4 | 1.70e-2 |
| Jitter (ps) | 1.5 limit, 1.2 stretch | 4.85 | 1.73 | 8.43 |

The row is missed at every corner, and the oscillator's flicker noise is the cause (see noise-vco-flicker.md). Every other term is inside its budget except the filter's resistors (up to 2.3 times their 1.6e-5) and the modulator at ff (3.6e-7 against 3e-7), both small against the limit of 5.1e-4.

## Left out

The divider's and the detector's jitter are not estimated. Their noise acts at the switching instants, and .noise at a bias point gives no honest figure for it. The architecture budgets 1e-5 rad² for them. Also left out are the output buffer's additive noise floor, the modulator's noise folded by the bend of the pump's charge against phase (the fractional spur model's phase-domain run carries that bend), and the slow part of the kicks' response in the white noise, which is a few percent of the sensitivity.

## Limit cycle with the held bit cleared

The bit-exact modulator (model/mash.py) runs 2^18 cycles at Nint = 24 and a set of power-of-two fractions (2^23, 2^22, 2^20, 2^16 and 2^12 of 2^24), and the phase it puts on the divider goes through the loop that locks 2.40 GHz. With the held bit cleared, the word 2^20 (a fraction of 1/16) gives the largest tone, at 6.25 MHz. With the held bit set, no tone stands out, and the figure is the largest bin of the noise (fref/2^18 wide).

| Corner | Held bit cleared (dBc) | Held bit set (dBc) |
|---|---|---|
| tt | -67.2 | -97.1 |
| ss | -69.2 | -98.1 |
| ff | -65.7 | -96.7 |

## Plot

doc/plots/phase_noise_tt.png shows each source's density at the output at tt for the worst target. It is generated by `python3 -m model.noise RUN doc/plots/phase_noise_tt.png`, where RUN is the tt folder of a `signoff sim signoff/kemfracsyn.toml blocks --corner tt` run, and its caption says that it is an estimate from the model.
