* ==============================================================================
* nextstage.spice             Input load of the following stage
* ==============================================================================
* The following stage samples while this one amplifies, so its clocks are
* swapped at the instance. Its DAC switches stay open and its own flip node
* is held at vcm, which is all that a load needs.

.subckt nextstage vdd vss inp inn vrefp vrefn vcm vcmx ph1 ph2

xcomp  vdd vss inp inn vrefp vrefn ph1 q1 q0 qb1 qb0 comparators
xsamp  vdd vss inp inn xp xn vcm vcm vrefp vrefn vcmx vcm ph1 ph2
+ vss vss vss vss sampler

* decision loads
xq1    q1  vss vss vdd vdd q1o  sky130_fd_sc_hd__inv_2
xq0    q0  vss vss vdd vdd q0o  sky130_fd_sc_hd__inv_2
xqb1   qb1 vss vss vdd vdd qb1o sky130_fd_sc_hd__inv_2
xqb0   qb0 vss vss vdd vdd qb0o sky130_fd_sc_hd__inv_2

.ends nextstage
