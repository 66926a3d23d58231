# Transistor run left lock at its start

The transistor run starts from the settling run's end state, and its first runs at ss_hot and ff_cold (`signoff sim signoff/ventankpll.toml loop --corner ss_hot` and `--corner ff_cold`, working tree of 2026-12-22) failed in three ways.

- With preset low from the start, the ss_hot operating point had the divider's output high and the detector's dn flip-flops set. The pump pulled vctrl from the settled 0.880 V to 0.53 V before the first reference edge, the phase error grew to 479.8 ps over the ten cycles and `clk_out` averaged 1.5919 GHz.
- A reference edge 1 ns after the start cleared dn, but the charge taken in that time and the pump's own settling from the operating point still left the filter about 30 mV low at the first feedback edge, and the error grew to 115.1 ps.
- At ff_cold the operating point with preset low passed only by source stepping, after ngspice had reported a singular matrix at a varactor node, which the bench treats as a failed run.

Preset is now held through the operating point and released 1 ns later, as in every other loop deck, and the ff_cold operating point then converges by gmin stepping. When dn comes out set, a reference edge under preset clears it, so no charge reaches the filter. The filter's start voltages are then corrected from a pre-run, up to four times, until C1 and vctrl are within 1 mV of the settled state just before the first feedback edge, in at most six pre-runs. The correction keeps the charge and lets the difference across R decay with its own time constant (`settle.start_offsets`).

## Up set at tt

With five flip-flops a side, the tt operating point came out with the up flip-flops set. Preset was then held past the first feedback edge to clear them, but preset holds vctrl at vmid, so vctrl stood at 0.865 V against the settled 0.8433 V at the next feedback edge whatever its start voltage, and the bench stopped after six pre-runs (`signoff sim signoff/ventankpll.toml loop --corner tt`, working tree of 2026-12-22). The transistor decks now start every kit flip-flop of pfd with its slave latch reset by `.ic` (node `a_1283_21#` high and `a_1108_47#` low, so Q is low), and the operating point has neither up nor dn set at any corner. The same tt run then reached the settled state in three pre-runs with up and dn low (`build/work/lead/loop_tt`).
