# Time step of the converter runs

A 100 mV conversion had run for 16 minutes without finishing. ngspice prints "Reducing trtol to 1 for xspice 'A' devices" whenever the deck holds XSPICE code models, and the logic's d_cosim and its bridges are such models. With trtol at 1 the truncation-error limit is seven times tighter than usual on every analog node, and the run took about 1,100 time points and 6.5 s a clock period at tt.

The converter decks now set xtrtol=7, which restores the usual trtol, and run at reltol=1e-3 (conv_fine, conv_fast, transfer). The offset bench, which resolves steps of a few microvolts, keeps reltol=1e-5.
