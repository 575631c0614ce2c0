# Loop: the settling run started nanoseconds from its planned error

The settling run is aligned from a first run with the pump off: the divider's fourth edge after restart sets the reference's shift, and the second run is expected to repeat the divider's edges up to the pump's enable. In one sign-off run at tt the first run's divider missed its first divclk edge after restart, so the word reached the cells one cycle late and the second cycle counted 16 instead of 24. The settling run then started 3.39 ns from the lock point instead of 100 ps and read a lock error of 497 ps after its 4 µs. Another run of the same deck and netlist at tt started 90 ps away and read 13.4 ps, and the runs at ss and ff repeated to the last digit. The cause of the missed edge has not been found. The decks, netlists and sources of both runs were the same.

The bench now checks the settling run's start against the planned 100 ps, within 50 ps, and aligns and runs it once more when it is off. The figure settle_starts gives the number of runs made. A second miss is reported as measured.
