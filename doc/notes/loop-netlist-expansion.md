# Each ngspice start costs 21 seconds of netlist expansion

The first transistor loop bench ran every preset measurement as its own ngspice run. At tt each start of the whole core spent 21 s in subcircuit and parameter expansion (about 15 ms for each kit transistor, which is a subcircuit with many parameters) before the first time point, so the 40 preset runs alone took longer than the loop.

The bench now groups its runs into sessions. Each session is one ngspice process that expands the netlist once and runs several transients, changing codes and source timing with `alter` between them. Static codes come from voltage sources in the preset sessions and from kit tie cells in the loop run itself.
