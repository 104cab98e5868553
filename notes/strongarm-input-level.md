# Slow decision at ff_hot with an NMOS input pair

The first StrongARM had an NMOS input pair. The preamp outputs sit at I·R_L, which follows rhigh from 1.1 V at ss_cold to 0.5 V at ff_hot, and at 0.5 V the NMOS pair barely conducts at 85 °C. cmp_func at ff_hot gave 31 ns from clk_cmp to cmp against 2 to 4 ns elsewhere. The input pair is now PMOS with a PMOS tail switch, reset to vss and followed by inverters, so the outputs keep their contract (evaluate while clk is high, both outputs high in reset). The delay is 1.7 to 2.1 ns at all three corners.
