# Oscillator phase noise and jitter at the corners

The oscillator has a 2.4 mA tail of 24 fingers of 24/1 over 31 ohm, a 2 Mohm and 5 pF filter on the tail mirror's gate with a start-up bypass, 10 pF on the tail node, and its fixed capacitor split into one capacitor from each side of the tank to vss. The 2 Mohm filter keeps the flicker noise of the diode and of the bias block out of the tail, and the long, degenerated tail carries little flicker of its own. With the earlier oscillator (3 mA tail of 0.3 um, 2 kohm and 1 pF at its gate) the blocks bench read L(1 MHz) of -101.3 dBc/Hz at tt, -109.8 at ss and -96.7 at ff.

Every figure below is an estimate from the model on the schematics with wire loads (device noise from .noise and the impulse sensitivity from simulated kicks), from `signoff sim signoff/kemfracsyn.toml blocks` at each corner. Terms are in rad² at the worst lock target, integrated from 10 kHz to 50 MHz.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| L(1 MHz) of the oscillator (dBc/Hz) | -112 | -122.3 | -120.5 | -120.9 |
| Worst target (GHz) | | 2.46 | 2.46 | 2.40 |
| Oscillator | | 6.78e-5 | 3.72e-5 | 1.40e-4 |
| Pump | | 2.46e-5 | 4.17e-5 | 1.37e-5 |
| Reference | | 5.6e-7 | 5.8e-7 | 6.3e-7 |
| Filter resistors | | 1.16e-5 | 1.99e-5 | 6.6e-6 |
| Modulator | | 1.5e-7 | 9.2e-8 | 4.1e-7 |
| Total | 5.1e-4 | 1.05e-4 | 9.96e-5 | 1.61e-4 |
| Jitter (ps) | 1.5, stretch 1.2 | 0.66 | 0.65 | 0.84 |

The divider's and the detector's jitter are not in these totals, because the model does not estimate them.
