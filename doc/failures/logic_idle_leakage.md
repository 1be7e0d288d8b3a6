# The logic bench counted idle leakage as signal

The first cut of benches/logic_tb.sv took the leakage term of each expected count from the clocks since the last done. After a 10 ms idle gap that term was 5 LSB at T1 = 128 and 40 LSB at T1 = 1024, so a sequencer that skipped the search after idle time still matched the expectation. A copy of rtl/thuslope_seq.sv with that search removed failed only the search-owed check, and no code check, in `make logic`.

The leakage term now starts at the conversion's own start, because the search after idle time discards whatever out did in the gap. The same copy then failed eight code checks in the leakage cases, and the unmodified sequencer still passed every check.
