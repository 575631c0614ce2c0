# Band race: the divider's restart latency biased every race

A race compares the 64th divclk edge after restart with the 64th refclk edge. The divider's first cycle after restart is 31 VCO periods whatever p holds, because every cell swallows once, and divclk and the restart flop add about two periods more. Counted through the pipeline before the first simulation, the divider would end a race about nine VCO periods (0.6%) late, so a VCO up to 0.6% fast would race as slow. The search would then end one band higher in frequency whenever the target lay within 0.6% below a band's frequency at vsearch, and the lock point would move down by up to about 0.23 V of control at 60 MHz/V, outside the matched window at ss.

Each race now shortens nine divider cycles by one VCO period (the modulator's nint less one, in race mode only). The count left is within about two VCO periods over N.f from 23.4 to 24.6. The logic bench's band checks at 2.34, 2.40 and 2.46 GHz and at both end bands pass with it.
