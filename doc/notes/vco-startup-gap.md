# VCO: start-up measure stopped on a silent tank

With the tail's gate filtered, the tail conducts about 75 ns after en rises at tt, once the diode's 100 uA has charged the gate. The bench's kick at 2 ns decays before then, and its last crossings near 17 ns were followed by 60 ns with none. The start-up measure took the frequency over 20 ns windows from the first crossing and failed on the first empty window. A window with fewer than two crossings now counts as unsettled, and an empty window in the last 100 ns of the run fails the measure, as an oscillator that stops must.
