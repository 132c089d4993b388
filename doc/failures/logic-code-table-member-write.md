# Icarus refuses a write to one field of a table entry

Icarus 13 stopped on the code table with "The expression '1'd0' cannot be
implicitly cast to the target type" at the line that clears the valid field
of one entry of the unpacked array. Verilator and Yosys accepted it. The valid
bits are now a separate vector beside the entries, and the read port merges
them back into the entry.
