"""Figures of the two-tone bench: IIP3 of the whole mixer as transistors, at
-40 and -37 dBm available per tone, and the slope of the third-order product
between them (python3 -m fagim.twotone runs after benches/twotone.sp;
fagim.testbed reads the runs)."""
from fagim.testbed import twotone_measure
from fagim.transient import main

if __name__ == "__main__":
    main(twotone_measure)
