# hc_ctrl output vector of another width

With the status bits added, the wrapper's output vector grew from 19 to 21 bits. A deck that still listed the 19 older nodes ran to the end with only a warning ("mismatched XSPICE/co-simulator output counts: 19/21") and exit status 1 from its own failed measures, with fast and prst never falling and a count of 16384 read from the shifted bits. d_cosim fills the vector from the msb, so every node then carries the wrong bit. Every deck that instantiates hc_ctrl now takes the 21-node lists of the logic README or `logic_lines`, and a bench that scans the log for errors will not see this warning. It showed in a plain `ngspice -b` run of the previous co-simulation deck against the new .vvp.
