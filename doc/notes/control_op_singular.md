# Control operating point stopped on a singular matrix

pushing at ss_hot failed its operating-point check, because ngspice printed "singular matrix" at
the inner node of the VBB line's rppd for the point at 1.13 V (`signoff sim
signoff/gainslope_dco.toml pushing --corner ss_hot`, 2026-12-20). The plain Newton iteration never
converges on this circuit, and every point was already solved by gmin stepping; only its first
step stopped on the singular matrix. The control deck now sets `noopiter`, so each point starts
with gmin stepping. The same deck gives the same VCTRL and VBV to the last printed digit, and the
check that refuses a singular matrix stays.
