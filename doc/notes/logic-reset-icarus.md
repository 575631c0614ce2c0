# Reset test: Icarus could not read the pump table, and missed a reset from time zero

Icarus Verilog 13 stops at rtl/pump_table.svh ("unpacked array parameters are not supported yet"), and the file is generated. The reset test therefore runs the top as Yosys's read_slang elaborates it, flattened and written out as Verilog after proc. One cell type that Icarus does not know ($bwmux, from the pump table's write) is mapped to gates first.

The first testbench held rst_n low from time zero. p and lock read X after reset, because a flop with an asynchronous reset waits for the reset's edge and Icarus gives none for an initial value. The testbench now starts with rst_n high and drives it low at 0.5 ns, and every output is known at all four points.
