# Filter: an unsettled hold step stopped the bench

The filter bench timed each node after each preset step and stopped with an error when a node still moved at the end of its 1 us window, or when a node stood within 1 mV of its new level at a step. With the pfet of C1's hold switch wrongly driven by hold, the bench stopped at tt and ss (a node still moving by 2.1 mV at the end of the window that closes at 4.1 us) and at ff (C1 already at vsearch when hold rose, because the pfet conducted while hold was low). Neither case gave lf_hold_settle a value, so the row read as not measured in place of missed.

A node that still moves at the end of its window now reads as the whole window (1000 ns), the least that its settling can take, and fails the 500 ns row. A node already within 1 mV of its level at a step reads zero for that step. A node that moves at no step of the sequence still stops the bench, because it means that the sequence does not reach it.
