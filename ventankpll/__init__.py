"""ventankpll, a 3.2 GHz integer-N charge-pump PLL on SKY130."""
