# Five flip-flops a side for the static phase error

After the second attempt (three flip-flops a side and a single a21oi_2 reset gate) two of ten samples at ss_hot still gave more than 40 ps, the worst 41.9 ps, and the CI run of commit aa2559b gave 23.2 to 51.3 ps at ss_cold. The split of the mismatch by block showed the detector still setting the error. The third attempt places five dfrtp_1 in parallel on each side, which is 5/3 of the gate area of the second attempt and five times that of the first detector. The wire loads of qup and qdn were raised from 1 fF to 5 fF for their route of about 50 um along five flops.

The same a21oi_2 now clears ten flops, and the overlap grew by 0.03 ns at tt and 0.05 ns at ss_hot.

## Results at the five corners

Every corner now meets the row. The table gives the range over the row's ten mismatch samples, with the nominal run in parentheses. The margin is the wide_pulse threshold less twice the overlap of the same sample, and design review DR14 asks for it to stay positive. Taking the lowest threshold of a corner against its longest overlap leaves 0.140 ns at ss_cold and 0.215 ns at ss_hot.

| Corner | Static phase error | Reset overlap | wide_pulse threshold | Margin | CPU per run |
|---|---|---|---|---|---|
| tt | 9.76 to 21.47 ps (17.14) | 0.249 to 0.266 ns (0.255) | 1.175 to 1.220 ns (1.191) | 0.648 to 0.713 ns | 44.8 to 54.7 s |
| ss_hot | 10.48 to 32.35 ps (27.44) | 0.349 to 0.378 ns (0.360) | 0.971 to 1.001 ns (0.979) | 0.218 to 0.291 ns | 44.0 to 55.6 s |
| ff_cold | 9.25 to 22.92 ps (12.04) | 0.185 to 0.196 ns (0.188) | 0.854 to 0.884 ns (0.866) | 0.469 to 0.515 ns | 43.5 to 62.6 s |
| ss_cold | 8.22 to 29.63 ps (24.78) | 0.304 to 0.337 ns (0.312) | 0.814 to 0.841 ns (0.820) | 0.144 to 0.219 ns | 39.1 to 52.7 s |
| ff_hot | 12.14 to 23.03 ps (18.80) | 0.239 to 0.255 ns (0.245) | 1.122 to 1.158 ns (1.133) | 0.621 to 0.673 ns | 41.7 to 57.0 s |

In every run of every corner, wide_pulse stayed low at lock and was set with fb 2 ns late and 2 ns early, and up and dn pulsed at every offset (pulses_ok is 1). The worst samples are ss_hot sample 2 (32.35 ps) and ss_cold sample 2 (29.63 ps), both at 1.4 V.

CPU per run is the bench's own cpu_s, the sum of ngspice's analysis times. The eleven runs of one corner took 9.0 to 9.9 CPU minutes (user time of `signoff sim`), so the row costs about 48 CPU minutes over the five corners.

The planted fault tests/faults/pfd_reset_noninverting.patch applies to this schematic. In a patched copy of the tree, `signoff sim signoff/ventankpll.toml pfd_cp --corner tt --samples 0 --out build/work/pump/fault -j 1` after `make netlist` gave pulses_ok = 0, so row detector_pulses fails as it should.

The runs were `signoff sim signoff/ventankpll.toml pfd_cp --corner CORNER --out build/work/pump/a3_CORNER -j 2` for ss_cold, ss_hot, tt, ff_cold and ff_hot, with the row's ten samples, after `make netlist`, on the working tree of 22 December 2026 (this schematic, uncommitted, on top of commit e0ecd97).
