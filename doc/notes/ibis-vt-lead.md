# V-t tables started after the pad had moved at ff_m20c

## Symptom

With each V-t table starting 60 ps after the transmit clock's edge, the generator stopped at ff_m20c: "rising edge into gnd moves within 60 ps of the clock edge" (make_ibis.run_corner("ff_m20c", ...) into build/ibis/ff_m20c, before the fix). tt_25c and ss_105c passed.

## Cause

The pad does not wait for its main edge. When the pre-drivers switch the legs' gates, the gate-drain capacitance kicks the pad first. At ff_m20c, into 50 ohm to ground, the pad sits at 4.91 mV until 60 ps after the clock edge begins, rises to 5.2 mV at 70 ps, dips to -4.3 mV at 80 ps and only then rises (at tt_25c the same kick comes 20 ps later). The generator refuses a table whose first 10 % moves by more than 0.5 % of its swing, because a tool takes the first row as the level before the edge.

## Fix

The tables start 40 ps after the clock edge at every corner, which leaves 20 ps of flat level ahead of the kick at ff_m20c. The same lead at every corner keeps the corners' delays against each other. The tables are 220 ps long, so the slowest edge (ss_105c) settles inside them, and the generator checks that too. Both checks have unit tests on synthetic edges in tests/test_ibis.py.
