# Icarus warning on a constant bit select in always_comb

The first build of hc_ctrl with the bias timer gave a warning under `iverilog -g2012 -Wall` ("constant selects in always_* processes are not fully supported"), because the always_comb block read `biasok_sync[1]` directly. The synchronised biasok is now a continuous assignment (`biased`), as en and quiet already were, and the build is free of warnings. It showed in `make logic`.
