# First runs of the rotation benches

- The swap measurement first took the last tenth of each state as its settled value up to the middle of the state's 1 ns edge. The sources answer within the edge, so a kicked point entered the power-up tail and every corner read "not settled". A swap now starts where its edge leaves the old level by 1% of the swing, less 1 ns.
- The dem code figures first summed every charge between two done strobes, so the first conversion read 139 clocks: 128 and the 11 clocks of the trip search ahead of it. They now take the last two charges before each done.
- The planted chopper slip left state 1 still moving at the end of its segment. The swap measurement stopped with an error, and signoff does not count a run with no value as a caught fault, so the first clean-clone run failed on it. A state that has not settled by the end of its segment now reads the whole segment (150 us) as its settling time, a lower bound that misses the 25.6 us of swap_settle. The power-up before the first swap must still settle.
- The sequencer's new states moved the hold decision, and tests/faults/hold_one_clock.patch stopped applying. It was made again against the new RTL, and it still fails tests/test_seq.py.
- Adding the rot port to the channel broke the stand-in channel of tests/test_idle_ripple.py, which had the old port list.
