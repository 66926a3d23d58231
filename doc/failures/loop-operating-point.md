# Whole-core operating point overflows the varactor model

The first transistor runs of the whole core stopped with `Error: ... out of range for cosh` in the varactor model of `vco_core`. The error came during dynamic gmin stepping of the operating point. Without a good first guess, the kit buffers that hold the logic levels and the pump output let the band, amp and vctrl nets wander far outside the rails, and the varactor's cosh term overflowed.

The loop decks now give `.nodeset` values for every logic level and for preset, vctrl and vmid, and hold vctrl at vmid with `.ic` during the operating point. The operating point then converges without the error at every corner.
