# Channel run with a stale logic build

After hc_ctrl gained its status outputs, a wakeup run at tt showed FAST, PRST and READY at 0 for the whole run and stopped on "FAST never fell". The .vvp in build/logic was the one built before the change, with 19 outputs against the 21 of the bridge list, and d_cosim only warns about that ("mismatched XSPICE/co-simulator output counts"). The channel benches now treat that warning as a failure, and every make target that runs a channel bench builds the logic first.
