# Sign-off: the blocks bench ran past its time-out under CI's load

In a run of `.ci/run` at commit 1f0b9ce, the blocks bench at every corner was stopped by its 20-minute time-out while its lock-time model was running, so every row that reads it gave no value. The oscillator bench now takes its currents from the bias block, and the machine carried a load of 10 to 12 on 8 cores while the loop bench's three runs, the blocks, divider and pfdcp benches ran side by side, so each bench took longer in wall time than its CPU time of 17 to 18 minutes. The blocks bench's time-out is now 45 minutes and the loop-gain bench's 30 minutes. The divider bench's is 10 minutes, since its walks at 10 steps a clock period take 1.1 to 1.9 CPU minutes a corner.
