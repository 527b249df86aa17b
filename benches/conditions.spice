* ============================================================================
* conditions.spice            clock, levels and pin impedances of the benches
* ============================================================================
* Every deck includes this file and every script reads it through
* benches/conditions.py, so a value changed here reaches all of them.

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
.param period     = 5n       $ 200 MS/s
.param first_edge = 1n       $ first rising edge of CLK
.param clock_edge = 50p      $ rise and fall of the bench clock
.param clock_high = 2.45n    $ CLK high time

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
.param vcmi       = 0.7      $ input common mode and signal hold level
.param vcm        = 0.9      $ top-plate reset level
.param vref       = 0.35     $ REFP, with REFN at 0
.param full_scale = 0.8      $ differential peak to peak
.param cm_error   = 3m       $ input common mode within this of VCMI

* ----------------------------------------------------------------------------
* Source impedances, the top of each pin's range
* ----------------------------------------------------------------------------
* Every range starts at zero. VCMI, REFP and REFN carry the tails' kick in
* hold, and their tops are 84 ohm times the gates that each serves.
.param r_clk      = 50
.param r_in       = 25       $ each input leg
.param r_vcmi     = 0.4      $ 210 gates
.param r_refp     = 3        $ 28 gates
.param r_refn     = 1        $ 84 gates
.param r_vcm      = 50
