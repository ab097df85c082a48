# PFD bench run time at the fast, hot crossing

At ff_hot_low (ff, 0.665 V, 100 C, rscale and cscale 0.8) the PFD bench did not finish within its 20 minutes, while it took 8.5, 9.1 and 9.8 minutes at ss_cold, ss_rc_low and ff_rc_high. Its second sweep deck alone ran for more than seven minutes. The next run of the same bench emptied its folder, so the log that would show whether the run fell back from 3 ps to 2 ps steps or crawled through the kit flip-flops' clock edges is lost. No figure was taken at this crossing, and it is a listed miss until the bench is run there again with its logs kept.
