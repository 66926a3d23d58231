# Wider output drivers moved the error instead of shrinking it

To reduce the spread from device mismatch, the output drivers were made three times wider at the same skew ratios. With the same mismatch draw at tt, the static phase error at 0.4 V went from -45 to -75 ps, and at nominal from -23 to -46 ps. The faster edges moved the point at which the steering pairs hand over. The shift from mismatch did not fall either, which points to the kit flip-flops rather than the drivers as its main source.

The drivers were returned to their earlier sizes.
