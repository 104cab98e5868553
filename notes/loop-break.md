# Breaking the op-amp loops

The follower ties its output to its inverting input, and the transducer closes its loop from the resistor top to the amplifier, both inside the cell. A testbench cannot open a loop inside a leaf cell, and no ideal source may sit in a cell, so the loop-gain benches had nothing to probe. The op-amps are now cells of their own (follower_amp, transducer_amp, and transducer_path for the rest of the transducer), and follower and transducer are thin parents that join them. The stability benches instantiate the parts and open the loop with the Tian probe.
