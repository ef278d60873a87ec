* ==============================================================================
* nextstage.spice             Input load of the following stage
* ==============================================================================
* The following stage samples while this one amplifies, so its clocks are
* swapped at the instance. Its own logic drives its DAC from its decision, so
* in its amplification phase its Cs plates go to the references as a real
* next stage's do. Its flip node is held at vcm and its code is not read.

.subckt nextstage vdd vss inp inn vrefp vrefn vcm vcmx ph1 ph2

xcomp  vdd vss inp inn vrefp vrefn ph1 q1 q0 qb1 qb0 comparators
xsamp  vdd vss inp inn xp xn vcm vcm vrefp vrefn vcmx vcm ph1 ph2
+ sel1 sel0 selb1 selb0 sampler

* decision logic, no reset
xlogic vdd vss ph2 vdd q1 q0 qb1 qb0 sel1 sel0 selb1 selb0 code1 code0 stage_logic

.ends nextstage
