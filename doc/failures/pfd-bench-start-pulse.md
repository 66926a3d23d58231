# Pump bench: a start-up pulse left the pump unsettled

The first pump bench started each of its fifteen 28 ns runs from the operating point with both flops in whatever state the solver gave them. In some mismatch samples one flop started set, so up stayed high for about 2 ns until the first feedback edge. That pulse pulled 200 fC from the dummy node, and the dummy-node amplifier took several cycles to recover. While it recovered, the charge per cycle kept moving (at 0.4 V in tt sample 7 it went from −62 fC to −25 fC over four cycles at one offset), and the old bench read its single cycle at 17 to 27 ns as settled. One sample gave 463 ps because its three offsets did not bracket a zero.

The bench now holds the detector's pd high for the first nanosecond, so both flops start clear and the first pulse is a normal one. With that change the charge of two cycles at the same offset agrees to 0.01 fC after a single cycle in every tt sample. The bench also checks it: the charge of cycles 1 and 3 (both with fb 50 ps late) must agree within 2 % of the charge step between the two offsets, which is 2 ps of phase, or the post script fails without printing a figure.

Seen in `signoff sim build/work/pump/proto.toml pfd_cp --corner tt` with ten samples on the working tree of 22 December 2026, first with the old start and then with the held pd.
