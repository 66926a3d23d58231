# vco_core: slow bias nodes moved the frequency during the bank runs

With 20 kOhm gate resistors and small tap decoupling on the varactor bias, the varactor gates and taps settled with time constants of 13 to 20 ns after start-up, because the tank common mode moves as the oscillation grows and couples through the AC-coupling capacitors. The frequency was still moving by about 8 MHz between 5 and 25 ns, which a short bank run cannot tolerate.

The gate resistors were cut to about 4.9 kOhm, each tap got a 1.85 pF MIM decoupling capacitor, and the tail bias line was made faster (see vco-tail-headroom). The frequency now settles within 2 MHz by 7 ns, and the bank bench measures from 8 to 12 ns.
