# pgcomp output stage and pg bounce

## 1 Design

The comparator is an NMOS pair on two unit tails (20 nA) with a mirror load, followed by a PMOS
common-source stage on one unit sink. Its output stage2 is inverted by a CMOS Schmitt trigger
(two PMOS and two NMOS in series with a feedback device on each middle node), then gated with
ref_ok in a NAND and an inverter to give pg. pg and its inverse select the t_on or t_off tap, so the
hysteresis is the divider's ratio.

## 2 Bounce on the tap swap

stage2 slews on 10 nA, while pg and the tap switches toggle in nanoseconds. With a plain inverter
after stage2, pg rose, the tap swap and the switch's rail step moved sel, vref and the rail by a few
millivolts, and stage2, still near the inverter's threshold, flipped pg back for a few tens of nanoseconds before
it rose for good. pg_dc then took the first fall as the falling threshold, and the hysteresis read
1.2 and 2.1 mV in ff samples 18 and 16 (`signoff sim signoff/sagharvest.toml pg_dc --samples 30`,
schematic, with the slow switch driver and the present reference but for a 0.42/2 um stop device). The Schmitt trigger holds the
decision once it is taken. With it, the same command gives a hysteresis of 110.0 to 119.2 mV at tt,
117.5 to 123.2 mV at ss and 104.0 to 113.0 mV at ff over 30 samples each, read from each corner's run
logs.

## 3 Masking by ref_ok

The two pg_hyst misses of the former design at ss (samples 21 and 23, -6.9 and 10.7 mV) were not a
bounce. pg there rose and fell with ref_ok, because vref was low enough that the comparator had
already crossed when ref_ok rose (doc/notes/ref_beta.md, section 6). The cure was the lower vref
spread of the reference, not a change in pgcomp.

## 4 Not run

The Schmitt trigger's own thresholds were not swept, and pgcomp was not run at the crossings of the
ranges. Every figure is from the schematic.
