* I_CTAT/I_REF from -40 to 125 C with the string's R(T) applied through rt
.param vdd=1.8

* TEMPERATURE GRID
* A mismatch sample takes eight of the 34 points. Its error is smooth and largest at -40 or 125 C, and
* the eight points gave the same worst error as the full grid in every tt sample compared (doc/failures/ci_runtime.md).
.csparam mismatch_run={MC_MM_SWITCH}
.control
if mismatch_run > 0
  compose grid values (-40) (-20) 0 25 50 75 100 125
else
  compose grid start=-40 stop=125 step=5
end
.endc

.include sources_held.spi

.control
if abs(offset_125) > 999
  echo "error: no CTAT offset at 125 C"
  quit 1
end
echo "offset_125_mv = $&offset_125"
.endc
.end
