* the behavioural oscillator sets its own swing, so its coil is left open
.subckt coil outp outn vss
rleak outp outn 1e9
.ends coil
