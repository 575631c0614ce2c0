# Inputs dropped by d_cosim in long time steps

In the first lock runs at 2.46 GHz the band search ended one band too low, and the logic's gear output stayed high to the end of the run while its lock flag rose, which the RTL cannot do. When a d_cosim instance's output changes inside a time step that ends more than the instance's delay after the input that caused it, d_cosim cuts the step short and drops the inputs that came later in the same step. The logic's delay is 0.4 ns and the divider's was 10 ps, while a step lasts up to half an oscillator cycle with the oscillator running and 1 ns with it stopped.

The divider's delay is now 300 ps and the transient's largest step 250 ps, below both delays. The runs at 2.46 GHz then end the search on the band nearest above the target and leave gear on time.
