# Mirror overdrive below 0.25 V at the corners

The first ratio-setting mirrors kept 0.25 V of overdrive at tt but fell to 0.21 V at a process and temperature crossing, so they left strong inversion where mismatch counts most.

The mirrors are now 7.1/85 PMOS and 2.1/97.5 NMOS, each made of five devices in series because the kit's L ends at 20 um, with at least 600 and 200 um² of gate. The lowest overdrive over five crossings is 0.256 V (hand runs, schematic).
