# cml2cmos: power-down switch in the bias path

To keep the cross pair from fighting in power-down, the two inputs were first biased from one replica through nfet pass switches that opened with pd. The coupled clock reached the pass switch, which conducted more on one half cycle than on the other and pumped charge onto the coupling capacitor. At ss_hot the input bias crept from the trip point to 0.12 V above it over 60 ns, and the duty cycle drifted from 46 % to 44.6 %.

Each side now has its own replica inverter with a 100 fF MIM decoupling capacitor and no switch in the bias path. In power-down the replicas are switched off and clamped, one to vss and one to vdda, so the two chains rest in opposite states.
