"""piano-tank's Python model: the amplifier as its design equations, with every parameter from
block runs at the corner (architecture: Model).

    blocks      the block runs: one ngspice deck between signoff's header and netlist that puts
                every block at its operating point with its real neighbours and measures its
                ports (admittances, noise, DC sweeps)
    netlist     the core's inner nets and devices, found by the nets they touch
    elements    the model's elements and their equations (G + jwC, R + 1/jwC, the coil, gm)
    amplifier   the elements from the block runs, the top level's and the bench's joints, the
                nodal equations; gain from v_avail, S11, peak, K (scikit-rf), NF
    equations   the architecture's hand equations from the same elements
    nonlinear   IIP3 and blocker compression from the devices' DC sweeps (Volterra, 3rd order)
    cascade     the amplifier with a mixer: Friis and the cascaded intercept
    parameters  the parameters by their names in the design equations
    store       a model written to and read from a run folder

The model bench is scripts/model_bench.py (signoff bench `model`, row `model`); the sweeps that
are too long for CI are scripts/sweeps.py (make sweeps). Every figure they print or draw is the
model's and is named so.
"""
