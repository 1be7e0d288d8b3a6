# One-conversion runner read 3 LSB high at the default reltol

`make testmode` at tt printed code 67, while the testmode bench under signoff gave 64. The runner wrote its own deck and left reltol at ngspice's default of 1e-3, while signoff runs with reltol = 1e-4 from signoff/thuslope.toml. With xtrtol = 7 the looser tolerance lets charge errors at the steering and clock edges add up over a conversion.

The runner now sets reltol = 1e-4 as signoff does. The same test-mode run at reltol = 1e-5 also gave 64 at tt (scratch run of the runner's deck), and `make testmode CORNER=ff VDD=1.98 T=125` gave 64.
