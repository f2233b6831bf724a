# Reference stopped at a tenth of its current

With the start-up sink at four units, the kick released at about 8% of the final current. At
ss_cold and ff_cold the reference then stayed at 5 to 8% of its current, with ref near 60 mV,
in the supply-ramp transient (scratch transients, 2026-12-20). At that current both diodes are
off and a sits near 0.09 V, below the core amplifier's input range, so the loop has no gain and
the start-up sees enough current to stay released.

The start-up sink is now one unit, so the kick holds until about a third of the final current,
where a is inside the amplifier's range. Branch b's shunt resistor is also 10% below eight
times branch a's, so that while the diodes are off b sits below a and the loop drives the
current up rather than resting. The temperature slope was trimmed again with xr1.
