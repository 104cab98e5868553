# Transducer mirror range

A single low-voltage cascode PMOS mirror with one fixed vcasp could not carry the transducer current from 133 nA (fine, 10 mV) to 62 uA (fast, U0). Over that 466:1 range the cascode's vsg moves by more than the mirror's own vsg at the bottom leaves room for, so either the input cascode falls out of saturation at 133 nA or the mirror device is crushed at 62 uA. The NMOS mirror, with its 0.51 V floor on sink, has the same problem with vcasn.

The fix switches three extra units into each side of the PMOS mirror and fifteen input and three output units into the NMOS mirror when fast is high, through transmission gates on the mirror gates with pull-offs in fine mode. The current per unit then spans the same 113:1 in both modes and the ratio stays 1:1 and 5:1.

The cascodes are shared by the fine and fast units of each side (notes/transducer-output-cascode.md), so in fine mode they run at a quarter of the fast-mode density. The mirror units alone switch, which keeps the 113:1 span per mirror unit, and the cascodes' vsg then spans 466:1. transducer_dc shows no loss of ratio at 10 mV at ss_cold, tt or ff_hot with the present vcasp and vcasn.
