# hantrim_cmp: memory of the previous decision

With the filtered replica source, a search on the cmp bench for the threshold of a bit that follows two bits at +16 LSB showed the decision leaning toward the previous one at tt. G1 then rose far enough to cut the replica off for most of a bit, the draw on the filter fell by 1 uA, and VDDR rose by about 10 mV. Its recovery during the next integration acted as input. A -0.6 nA input after +16 LSB was read as positive, although the threshold was +0.25 nA.

An lvt NMOS clamp from the replica's source to D, with its gate on G1, now carries the sink current whenever G1 cuts the replica off, so the leg draws the same current from the filter whatever the input. The rise of VDDR after +16 LSB fell to about 2 mV.

The threshold after two bits at +16 LSB and at -16 LSB is now +0.23 and +0.66 nA at tt, -0.51 and -0.09 nA at ss_cold, and +0.99 and +1.02 nA at ff_hot, against +0.24, -0.24 and +0.57 nA after two bits at zero. What is left comes from the charge that D and G1 draw from the filter while they move. In a search the residue shrinks from bit to bit, so this error stays well below the residue that each bit resolves.
