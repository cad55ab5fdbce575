* Ramp integrator: two-stage Miller op-amp, C1, regulated-cascode PMOS mirror steered by RUN
* The leaf integrator_core is a cell of its own; the benches split SUM from INN and MA from MAG.

.subckt integrator VDD VSS VH VB0F VB1F RST RSTB RUN RUNB IB RAMP
Xcore VDD VSS VH VB0F VB1F RST RSTB RUN RUNB IB RAMP sum sum ma ma VH integrator_core
.ends integrator
