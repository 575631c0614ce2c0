Logic
=====

The logic powers up the loop, selects the oscillator band, closes the loop in gear, flags lock and drives the divider's modulus word. It runs on two clocks. The sequencer, band search, lock windows and register port run on refclk, the buffered reference from the detector's input stage. The modulator, the divider-side counters and the reference watchdog run on divclk, a divider edge 1 to 2 VCO periods after the edge that the detector sees.

The RTL is synthesisable SystemVerilog under rtl/, one module a file. ``kemfracsyn_logic`` is the top. It holds ``registers``, ``sequencer``, ``band_search``, ``lock_detect`` (with the watchdog), ``word_capture`` (the divclk side of the word transfer), ``mash`` and the small ``synchronizer`` and ``reset_sync`` cells. ``make lint`` runs Verilator's lint and a Yosys synthesis of the top with no latches allowed.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Clock
     - Meaning
   * - refclk
     - in
     -
     - buffered 100 MHz reference
   * - divclk
     - in
     -
     - divider edge, 1 to 2 VCO periods after the detector's divider edge; stops while restart is high
   * - rst_n
     - in
     - async
     - reset, active low, released through a two-flop synchronizer in each clock domain
   * - addr[5:0], wdata[7:0], wr, rd
     - in
     - refclk
     - register port, sampled on the rising edge
   * - rdata[7:0]
     - out
     - refclk
     - read data, loaded on the edge that samples rd
   * - bias_en
     - out
     - refclk
     - powers the bias
   * - vco_en
     - out
     - refclk
     - starts the oscillator, converter, divider and output buffer
   * - pump_en
     - out
     - refclk
     - enables the pump
   * - hold
     - out
     - refclk
     - ties vctrl and the R1-C1 node to the selected preset
   * - preset[1:0]
     - out
     - refclk
     - 0 vsearch, 1 vref, 2 window low edge (0.35 V), 3 window high edge (vdd - 0.35 V)
   * - gear
     - out
     - refclk
     - pump at nine times, two thirds of R1 shorted
   * - restart
     - out
     - refclk
     - holds the divider chain; released on a refclk edge
   * - band[3:0]
     - out
     - refclk
     - oscillator bank code, 0 the highest frequency
   * - icp[3:0]
     - out
     - refclk
     - pump code from the pump table, indexed by band, one cycle after band
   * - p[3:0]
     - out
     - divclk
     - modulus word, modulus 16 + p
   * - lock
     - out
     - both
     - lock flag, cleared asynchronously by the watchdog

Every output except lock is a flop output.

Registers
---------

Addresses not listed read 0. The reset values of the sequence's timing registers come from the lock model and the filter bench (see Sequence settings).

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
     - Meaning
   * - 0x00
     - ID
     - 7:0
     - 0x4b
     - read only
   * - 0x01
     - CONTROL
     - 0 enable, 1 auto_recal, 2 skip
     - 0
     - enable starts the sequence and clearing it stops everything at once; auto_recal reruns the search after a loss of lock; skip lets a small step keep the band and the loop
   * - 0x02
     - STATUS
     - 0 lock, 1 loss_of_lock, 2 cal_failed, 3 cal_done, 7:4 band
     - 0x80
     - loss_of_lock is sticky and cleared by writing 1 to bit 1; other bits are read only
   * - 0x03
     - NINT
     - 4:0
     - 24
     - integer part, staged
   * - 0x04
     - F0
     - 7:0
     - 0
     - fraction bits 7:0, staged
   * - 0x05
     - F1
     - 7:0
     - 0
     - fraction bits 15:8, staged
   * - 0x06
     - F2
     - 7:0
     - 0
     - fraction bits 23:16; the write transfers NINT, F2, F1 and F0 as one word
   * - 0x07
     - BAND
     - 7 override, 3:0 band
     - 0
     - with override set, the next sequence uses this band and skips the search
   * - 0x08
     - HOLD_TIME
     - 7:0
     - 50
     - refclk cycles that hold is given to settle at each preset (500 ns)
   * - 0x09
     - GEAR_LENGTH
     - 7:0
     - 56
     - gear length in units of 16 refclk cycles (8.96 µs)
   * - 0x0a
     - SETTLE_TIME
     - 7:0
     - 26
     - wait after gear before lock detection starts, units of 16 refclk cycles (4.16 µs)
   * - 0x0b
     - SKIP_LIMIT
     - 7:0
     - 22
     - largest step that skip covers, in 1/256 of the ratio (0.086, 0.37% of 23.4)
   * - 0x0c
     - SLIP_MASK
     - 7:0
     - 58
     - time the slip check is masked after a skipped step, units of 16 refclk cycles (9.28 µs)
   * - 0x10 to 0x1f
     - PUMP_TABLE
     - 3:0
     - rtl/pump_table.svh
     - pump code for band codes 0 to 15

The pump table's reset values come from ``rtl/pump_table.svh``, which ``python3 -m model.pumptable`` writes from a blocks run. The registers include it, so it is the only copy.

The hold time is the filter bench's hold settling row (lf_hold_settle, 1 mV across the matched window from power-up and after every change of preset) at its 500 ns limit, so a filter that meets its row has settled when the search starts. The schematic blocks runs of this landing measured 298, 388 and 197 ns at tt, ss and ff, which leaves 29% at ss.

Sequence
--------

Setting enable raises bias_en and waits 1 µs. vco_en then rises with hold on at vsearch and pump_en low. restart is released in this phase, so the divider runs freely and a word written before enable crosses to divclk. After the hold time, and once the word transfer is acknowledged, the band search runs. It ends with hold at vref for the hold time, with restart high.

The divider's restart is released on a refclk edge while hold is still on and the pump is off. One cycle later hold falls and pump_en and gear rise, also on a refclk edge. Gear lasts GEAR_LENGTH and ends on a refclk edge. Lock detection starts SETTLE_TIME later. The flag rises after two consecutive windows of 128 refclk cycles whose divider counts are exactly 128, so at the earliest 2.56 µs after the settling time.

The pump waits that one cycle because the detector holds UP from the first reference edge seen while the divider is held until the first divider edge, which comes 31 VCO periods after the release. Enabled on the release edge itself, the pump would source for about 13 ns at gear current. Enabled one cycle later, it sees only the first divider edge's lag of about 7 VCO periods (2.9 ns) behind the reference, which is a true phase error that gear removes. The loop model sees this, because it runs this RTL.

Sequence settings
-----------------

The timing registers reset to values set from the lock model (``python3 -m model.locktime``), which runs this RTL in ngspice around a behavioural loop whose detector, pump, filter, presets and banded oscillator come from the block benches of one corner. The model takes the pump's mismatch in normal mode and in gear at the bench's size, with the signs that make the step at gear's end largest.

.. list-table:: A cold start with the reset values (model)
   :header-rows: 1

   * - Event
     - After bias_en
   * - vco_en, hold at vsearch
     - 1.00 µs
   * - pump_en and gear
     - 4.84 µs
   * - gear ends
     - 13.80 µs
   * - lock detection starts
     - 17.96 µs
   * - lock flag, earliest
     - 20.53 µs

A search that ends at band 0 or 15 runs the edge race and holds once more, which moves every event from the pump on by 1.17 µs. A new word in lock skips the bias wait, and the pump starts 3.92 µs after the new word.

Gear keeps the loop's slow mode at (R1/3)·C1 instead of R1·C1, and the frequency error carries across the change of mode, so gear lasts until the output is within a few ppm at the slow corner. The change of mode then moves the lock point by the pump's change of mismatch across the detector's reset pulse (30 to 40 ps at ss in the model), and the normal loop takes 3 to 5 µs to settle it. The settling time places the flag after the 20 µs that the lock time row allows, so a loop that meets that row never raises an early flag. The skip limit keeps a lagging divider edge within 3.4 ns of the reference edge after a skipped step up at ss, so divclk stays 1 ns clear of the count capture, and the slip mask lasts until the edge is back within 1 ns. The sweeps behind these values are kept with the design notes on the sequence settings.

.. list-table:: Lock model at each corner, block figures from the schematic blocks runs of this landing (``signoff sim signoff/kemfracsyn.toml blocks``), times after bias_en or after the new word
   :header-rows: 1

   * - Corner
     - 2.34 GHz
     - 2.40 GHz
     - 2.46 GHz
     - Below a preset
     - Above a preset
     - Relock to 2.46 GHz
     - Early flags
     - CPU of the six runs
   * - tt
     - 15.95 µs
     - 15.87 µs
     - **18.02 µs**
     - 16.56 µs (band 7)
     - 17.12 µs
     - 17.23 µs
     - 0 of 6
     - 157 s
   * - ss
     - 17.62 µs
     - 18.38 µs
     - 17.59 µs
     - **19.03 µs** (band 3)
     - 18.38 µs
     - 18.07 µs
     - 0 of 6
     - 149 s
   * - ff
     - 17.20 µs
     - 15.75 µs
     - 16.02 µs
     - **18.09 µs** (band 12)
     - 17.63 µs
     - 16.65 µs
     - 0 of 6
     - 152 s

The worst cold start at each corner (in bold) is the lock_time row's figure. The targets below and above a preset lie 0.2% either side of the band whose frequency at vsearch is nearest 2.40 GHz. At ff the search for 2.34 GHz ends at band 15 and runs the edge race. Late in a run the corrected error wanders by 1 to 3 ps over a microsecond, which is 1 to 3 ppm in the lock time's 1 µs frequency average, so a target's lock time can move by about 1.5 µs with a small change of any block figure. The worst case at ss lies 0.97 µs below the row's 20 µs.

Band search
-----------

The search is a 4-bit successive approximation for the highest band code whose frequency at vsearch is still at or above the target, which is the band nearest above it. Each trial code is held with restart high for 4 refclk cycles, then raced.

A race releases restart on a refclk edge. The reference counter counts 64 refclk edges from that edge, and the divider counter counts 64 divclk edges. The divider counter's done flag is sampled on the reference counter's 64th edge by a two-flop synchronizer, and a set flag means the VCO is fast. During a race the modulator runs its first accumulator alone (``first_only``), so the divider stays within one VCO period of its ideal phase. A race takes 70 refclk cycles, and the four of a search 2.8 µs.

The divider's first cycle after restart lasts 31 VCO periods, and divclk and the restart flop add about two more, so the 64th divclk edge would come about nine VCO periods (0.6%) late. Each race therefore shortens nine divider cycles by one VCO period (``RACE_TRIM``). Counted through the pipeline, the error left is about two VCO periods (0.15%) at most over N.f from 23.4 to 24.6, because the first cycles do not scale with N.f and the first-order pattern starts at an arbitrary phase.

When the search ends at band 0 or 15, one more race runs at that band with hold at the window's edge toward the target: preset 3 for band 0, preset 2 for band 15, after the hold time. Calibration fails if the VCO is still on the wrong side (slow at band 0, fast at band 15). The logic then parks with the VCO running at that band and preset, hold on, pump off and restart high. cal_failed stays set and no search runs again until a new word is transferred or enable is cleared.

cal_done is set when the loop is closed and cleared when a new search starts. STATUS bits 7:4 give the band in use.

Lock detection
--------------

A binary counter of divclk edges is held in Gray code in a divclk flop. The refclk side captures it on the falling refclk edge, 5 ns from the compared edges, and takes it into the rising-edge domain half a cycle later. In lock the Gray count changes within about 2 ns of the rising edge, so the capture never meets a change. Out of lock, a capture that meets a change costs at most one count.

Each window compares the captured count with the one 128 cycles earlier. A window that disagrees while lock is set clears the flag and sets loss_of_lock. With auto_recal set and calibration not failed, the search then runs again. Otherwise detection continues, and the flag rises again after two good windows.

The watchdog runs on divclk. It sees the upper bit of a two-bit refclk counter through a synchronizer, and after eight divclk cycles without a change it sets a flag that clears the lock pin at once. The bit changes on every second refclk edge, because in lock each divclk edge falls within about a nanosecond of a refclk edge. A bit that changed on every edge could then read as unchanged for many cycles in a row, for example when the modulator puts divclk just after one refclk edge and just before the next in turn, which the loop model showed tripping the watchdog in lock. A directed testbench (tests/cases/watchdog_tb.sv) places divclk 0.2 ns after and before the refclk edges in turn for 2000 cycles and then stops refclk: the watchdog holds through the first part and trips 100 ns after the reference stops. The refclk side sees the flag when the reference returns. It then sets loss_of_lock, clears the flag's cause by a handshake, and either restarts the search (during the sequence, or in lock with auto_recal) or restarts detection. In the bench the pin falls 91 ns after the last reference edge.

Word transfer and skip
----------------------

NINT, F0 and F1 are staged. The write of F2 stages that byte and requests a transfer. The whole 29-bit word is loaded into a held register and a request toggle flips. The divclk side synchronizes the toggle, loads the word in one divclk edge and returns the toggle as an acknowledge. A second transfer waits until that acknowledge is back, so the held word never moves under the capture. A change across an integer therefore never passes through a wrong ratio.

Every transfer restarts the search, except in lock with skip set and a step (new word less old, in magnitude) below SKIP_LIMIT. Such a step keeps the band and the loop, and masks the slip check for SLIP_MASK. Because divclk stops while restart is high, the search phase that follows a transfer keeps restart low until the acknowledge returns.

Modulator
---------

Three pipelined 25-bit accumulators form a MASH 1-1-1 modulator ("A Multiple Modulator Fractional Divider", sections II and IV). The first accumulator adds 2F + 1, so its lowest bit is held set and short limit cycles are broken. Each later accumulator adds the sum of the stage before. The carries are recombined through differentiators whose delays match the pipeline, so the noise transfer is exactly (1 - z^-1)^3 and y lies in -3..+4. The registered output is p = Nint + y - 16. With ``first_only`` set, y is the first stage's carry alone. The port is low outside a race, and the modulator is then bit-exact with its model.

The p word is launched on divclk and sets the length of the divider cycle after the one in which it is launched. The cells read p3, p2, p1 and p0 at the VCO edges 7, 3, 1 and 0 before the edge that ends that cycle, so a word must settle within N - 8 VCO periods of divclk, where N is the modulus of the cycle in which it is launched (5.0 ns for N = 20 at 2.4 GHz), and hold to the end of the cycle. The 2.4 ns budget of the architecture leaves margin for the clock tree, the register and the route. A word that arrives late gives a wrong count (for Nint = 24 and y going from 0 to -1, p goes from 1000 to 0111, and a late p3 makes the divider count 31 instead of 23).

Timing exceptions
-----------------

The flow must apply these:

* divclk to the p pins, clock tree included, at most 2.4 ns at the slow and fast corners, besides the 8.0 ns period of divclk.
* The Gray capture flop runs on the falling refclk edge and feeds a rising-edge flop, a half-cycle path of 5 ns.
* Paths between refclk and divclk are asynchronous, except through the synchronizers. The word held for the transfer and race_mode are quasi-static: the word stays still from the request until the acknowledge, and race_mode changes only while the divider is held or the pump is off.
* restart also resets the divclk race and lock counters asynchronously, through a reset synchronizer released by divclk. Its release comes at least 31 VCO periods before the first divclk edge.
* lock is the AND of a refclk flop and a divclk flop.

Co-simulation wrapper
---------------------

``rtl/logic_cosim.sv`` puts the top in ngspice's d_cosim with one input and one output vector, because vlnggen reorders ports. It builds with vlnggen given ``-I`` for rtl/, for the pump table.

.. list-table::
   :header-rows: 1

   * - Vector
     - Bits
   * - din[31:0]
     - {frac[23:0], nint[4:0], rst_n, divclk, refclk}
   * - dout[28:0]
     - {status[7:0], lock, p[3:0], icp[3:0], band[3:0], restart, gear, preset[1:0], hold, pump_en, vco_en, bias_en}

After reset the wrapper waits four refclk edges, writes NINT, F0, F1 and F2, then CONTROL with enable and auto_recal. It then reads STATUS on every cycle, so status holds the register as last read. When nint or frac changes, it writes the word again.

Logic bench
-----------

``python3 -m bench.logic`` (``make logic``, or the sign-off's logic bench) builds the top with a behavioural PLL in C++ (bench/logic/harness.cpp) under Verilator, and runs one case a process. The oscillator follows band and vctrl through the table that the oscillator bench wrote at tt (tests/cases/vco_table_tt.csv, schematic). The filter is R1, C1, C2, R3 and C3 of the architecture, with gear's R1/3, and hold ties the R1-C1 node through 374 ohm (473 ns to 1 mV across the window) and vctrl through 1 kohm to the preset. The pump delivers the code's current (20 µA times 4^(code/15)) while the detector's UP or DN alone is set, nine times in gear. The divider counts VCO cycles and reads p as the cells do, with 31 periods of latency after restart. divclk follows the divider edge by 1.4 VCO periods, and refclk outputs reach the blocks 0.3 ns after their edge. Divclk flops change 0.35 ns after their edge (an estimate at tt), and 0.2 ns in the two pattern cases (an estimate at ff).

The bench takes the loop as settled when the phase error, with the modulator's pattern removed through the VCO cycles that each divider cycle counted, stays within 20 ps of its final value (the mean of the last microsecond), and the VCO frequency averaged over every 1 µs window stays within 1 ppm of the target. The loop is not settled if that time comes within 2 µs of the end of the span.

Each case prints its checks, and ``failures`` counts those that fail. The Icarus reset test prints ``unknown_outputs``, the number of outputs found X or Z at four points: in reset before any clock edge, in reset with both clocks running, after release and eight edges of each clock, and after a read of every address. Icarus cannot read the pump table's unpacked localparam array, so it runs the top as Yosys's read_slang elaborates it (``proc``, ``flatten``, written out as Verilog).

.. list-table:: One run of ``signoff sim signoff/kemfracsyn.toml logic --corner tt``, behavioural loop with the schematic oscillator's table
   :header-rows: 1

   * - Case
     - What it checks
     - Result
   * - cold_2340, cold_2400, cold_2460
     - enable to lock at 2.34, 2.40, 2.46 GHz: bias 1 µs before the VCO, hold within 1 mV at every race, band against the table, release on one edge, lock within 25 µs, lock not before settling, final frequency within 1 ppm, status
     - bands 10, 7, 5; lock at 20.79 µs after reset; loop settled at 17.03, 14.78, 17.04 µs
   * - edge_high, edge_low
     - targets that need the extra race at band 0 and 15, and pass it
     - bands 0 and 15; lock at 21.96 µs; settled at 17.96 and 17.84 µs
   * - fail_high, fail_low
     - table scaled so that band 0 at 1.45 V misses 2.46 GHz, and band 15 at 0.35 V misses 2.34 GHz, by 0.7%: cal_failed alone, five races, parked at band 0 preset 3 and band 15 preset 2, no race in the next 28 µs, no lock
     - all pass
   * - stopped_reference
     - reference stopped for 3 µs in lock: pin falls within 150 ns and stays low, loss_of_lock set, search reruns, relock
     - pin falls after 91 ns; relock at 49.07 µs
   * - integer_step
     - 23.99 to 24.01 in lock with skip: the divclk side sees only the two words, no search, lock held, loss_of_lock clear, final frequency
     - all pass
   * - whole_range
     - 23.4 to 24.6 in lock with skip set: the search reruns and the loop relocks
     - relock at 49.59 µs
   * - skip_below, skip_above
     - steps of 0.95 and 1.05 times SKIP_LIMIT with skip: the first keeps band and lock, the second reruns the search
     - all pass
   * - loss_recalibrate, loss_hold
     - the oscillator pushed 3% off for 400 ns in lock: the flag falls, loss_of_lock is set, the search reruns only with auto_recal, relock
     - relock at 48.02 and 31.03 µs
   * - override
     - BAND with override set to the band that the search finds at 2.40 GHz: no race, that band at pump enable, lock, status
     - band 7; lock at 17.96 µs
   * - registers
     - ID, read back of every writable register, the pump table's reset entry against icp, icp following a table write, an unused address reading 0
     - all pass
   * - pattern_2460, pattern_near_integer
     - 100,000 refclk cycles in lock at 24.6 and at 24 + 2^-20, with the modulator's pattern on the divider edges: no false slip, no search, moduli spanning the pattern
     - lock held; moduli 21 to 28 and 21 to 27
   * - reset test
     - outputs X or Z after reset, in Icarus
     - 0

The run reports failures = 0 over 113 checks and unknown_outputs = 0. It took 30 s of CPU on one core. The planted fault tests/faults/logic_nint_transfer.patch (a write of NINT also transfers the word), applied to a copy of the tree, gave failures = 4: the integer_step case saw the word 24.99, a search and a drop of lock, and the whole_range case saw the word 24.4.

Limits of the bench
-------------------

The loop is behavioural and at tt only: the pump is ideal and matched in gear, and the detector has no dead zone or reset pulse. The settling figures above are the harness's own, not the lock time of the specification, which the loop model gives. The gear length and settling time come from the loop model, and the bench checks that the flag follows its own loop's settling at every target it runs.

Capturing the Gray count on the rising refclk edge gave no false slip in the pattern cases, because the count changes 1.4 VCO periods and a flop delay after the divider edge, and the divider edge came no earlier than 0.73 ns before the reference. The falling-edge capture is kept for the margin that it gives, and that variant is not used as the planted fault.
