# Model conversion ran into a second one

The first model bench at tt agreed on the count (70 against 70) but left out 24.9 mV below vcm after done, where the transistor run left 20.96 mV. The model's bench held start high until done, so the sequencer loaded a second conversion on that edge and half a clock of I_CTAT, with its out offset, was in the end residue. The transistor bench's host (benches/chan_stim.sv) drops start once the conversion has loaded.

The model bench now drops start at the charge of its one conversion. The end residues then agree within 0.11 mV (model bench, tt, extracted integrator and comparator).
