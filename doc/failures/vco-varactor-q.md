# vco_core: varactor loss at long gate length

The first varactor trial used cap_var_lvt at W = 10 um, L = 1 um. At 3.2 GHz its series resistance gives a Q of about 1.4, which would have halved the tank Q for the 0.12 pF of tuning range that the plan needs. Short fingers fix it: W = 2.4 um, L = 0.25 um fingers reach a Q near 10 at mid-range.
