# The tree builder ran past 20 GB on this design while balancing latency. CLK is also the data of
# the WLEN term, where a tree would only add delay, so the clocks are removed for this step and
# come back after it.
delete_clock [all_clocks]
