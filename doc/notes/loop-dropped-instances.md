# ngspice drops malformed instance lines with a warning

A test deck with a resistor line that had lost its value still ran. ngspice printed a warning that the line was not a valid instance and ignored it, so the run measured a different circuit without failing.

The bench's simulation wrapper now treats "not a valid ... line" and "unknown subckt" as errors, alongside ngspice's own errors, and tests/test_ngspice.py holds both cases.
