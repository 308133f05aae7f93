# hc_ctrl flow settings that failed

| symptom | cause | fix |
|---|---|---|
| the routed clock tree broke Liberty's fanout limit, with the root buffer clknet_0_clk driving 16 leaf buffers (report_check_types -max_fanout) | with CTS_BUF_DISTANCE at 100 um the H-tree's segments on a 120 um core were all shorter than the buffer distance, so no buffer was placed between the root and the leaves | CTS_BUF_DISTANCE is 50 um, which puts a buffer at each branch and leaves at most 4 loads on any clock net |
| clock tree synthesis stopped with RSZ-0060 (max buffer count reached) after 101 hold buffers | HOLD_SLACK_MARGIN was 0.2 ns, and 86 short paths (synchroniser stages, timer and counter bits, count to its port) each needed a delay cell to reach it on top of the 0.1 ns hold uncertainty | HOLD_SLACK_MARGIN is 0.1 ns, which needs 27 delay cells and leaves 0.096 ns of hold slack at the fast corner after routing and extraction |
| the timing script stopped with STA-0562 ("check_setup -path_delay is not a known keyword") | OpenROAD's tee runs its argument as one command, so a braced block of several report commands became one check_setup line | each report writes to its file with OpenSTA's `>` and `>>` redirection |
