# Bias zero-current state

The first bias cell cascoded the vcasp branch with vcasn, while vcasn was made from the vcasp branch. The operating point at tt then had a solution with vcasn at 0.42 V, no current in either branch and ibias at 11.9 V, which silenced the transducer amplifier at one of the transducer_dc points. The vcasp branch now uses a plain long-channel mirror, so its current follows ibias alone and the loop through vcasn has no zero-current state.
