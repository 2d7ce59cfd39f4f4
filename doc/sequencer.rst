Scan sequencer (not built yet)
==============================

The sequencer is the production tester's view of the margin-read mode. It is written in
SystemVerilog under rtl/ and clocked at 100 MHz, so the strobe can be placed inside a read cycle
in 10 ns steps. With MARGIN held at one setting it reads the 64 addresses in turn, compares each
DOUT with a 64-bit expected map on pins, and returns a pass flag and the first failing address.

Pass and first-fail cannot show that no other bit fails. A scan that misreads a second bit, or
one that stops at the first failure, returns the same two outputs as a correct scan. Every scan
that reports a failure is therefore repeated with only the reported bit's expected value
inverted, and the repeat must pass over all 64 addresses. The model_scan and row_scan benches
count that repeat as the second check of each margin setting, so the four expectations are:

- margin-low scan fails, at the address of the 1 kOhm intact bit;
- the margin-low repeat with that bit inverted passes;
- margin-high scan fails, at the address of the 2.5 kOhm blown bit;
- the margin-high repeat with that bit inverted passes.

Until the sequencer exists these rows are listed in signoff/pending (sequencer,
scan_second_check, model_scan, row_scan).
