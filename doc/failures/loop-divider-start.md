# div2 stays balanced in the noiseless loop

In the first whole-core run the feedback never toggled. The tank oscillated at full swing, but the CML divide-by-2 sat at its balanced operating point, because a noiseless and perfectly symmetric latch has nothing to tip it. The `buf` bench had met the same fault and starts the divider with a small step into one output.

The loop decks now start the master latch of `div2` unbalanced with `.ic` on its node `mp`. The loop bench refuses to run when `div2` has no such node, so a renamed net cannot silently remove the kick.
