# Reset overlap too long with three flip-flops a side

The second attempt at the static phase error kept three flip-flops a side and replaced the three-stage reset path by a single a21oi_2, whose inputs are qup, qdn and pd. The overlap fell from 0.29 to 0.32 ns to 0.21 to 0.24 ns at tt and from 0.38 to 0.43 ns to 0.30 to 0.33 ns at ss_hot.

Ten samples gave 19.2 to 28.2 ps at tt, which meets the row, and 21.9 to 41.9 ps at ss_hot, with two samples over 40 ps. The nominal error at ss_hot is 22.7 ps at 1.4 V, and the detector's mismatch still moved whole samples by up to 19 ps, so the shorter overlap was not enough on its own.

The runs were `signoff sim signoff/ventankpll.toml pfd_cp --corner tt --out build/work/pump/f_tt -j 1` and the same at ss_hot (`f_ss`), with the row's ten samples, on the working tree of 22 December 2026.
