# Design failures

Each failure met while building firmlock, with its cause and its fix.

## Logic clock counted twice through the co-simulation bridge
The logic, run in ngspice through d_cosim, advanced two states on every REF edge. The
adc_bridge had a band between in_low and in_high, so each edge passed 0, unknown and 1, and
Icarus takes both 0 to x and x to 1 as rising edges. Every adc_bridge in the loop benches now has
in_low equal to in_high, so an edge goes straight from 0 to 1.

## DCO fell into a common-mode mode
With large tail devices (104 um at L = 1 um) the emitter nodes carried so much capacitance that
the ring oscillated in common mode: 800 mV swing, outputs above vcc, and a frequency that ignored
the code. Short, small tails (20 um at L = 0.3 um) fixed it.

## DCO DAC with series switches settled in microseconds
Series switches on large, low-density cells took microseconds to settle, and a switching cell
kicked the shared gate line. A steering DAC with a static gate line replaced it.

## DCO binary cells scaled by width
The sub-DAC's bits first scaled the device width. In weak inversion the kit's model gives a
current per width that varies by 15 to 40% with W, and the sub-DAC's wrap jumped up by 26 LSB.
Every DAC cell is now built of one unit device repeated with m.

## DCO DAC output rose to vcc
A DAC output node that carried no current rose to vcc and put 1.574 V on the switch drains,
beyond the 1.32 V rule. Keep-alive sinks (10% of the DAC current) and PMOS diodes at L = 1 um hold
it at 1.25 V or less.

## dco bench lost its result vectors
ngspice drops vectors created after the first tran when the next run starts, so the band sweep
lost its results. The bench creates every result vector before the first run.

## dco bench window too short at the slow corner
A fixed transient window was too short to measure the lowest band at the slow corner. Each run's
stop time and step now follow the last frequency found.
