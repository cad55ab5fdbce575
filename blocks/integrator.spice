* Ramp integrator: two-stage Miller op-amp, C1, regulated-cascode PMOS mirror steered by RUN, offset store
* The leaves integrator_core and integrator_az are cells of their own; the benches split SUM from INN and MA from MAG.

.subckt integrator VDD VSS VH VB0F VB1F RST RSTB WIDE WIDEB ARM ARMB RUN RUNB IB RAMP
Xaz VDD VSS VH RST RSTB WIDE WIDEB ARM ARMB RAMP inp integrator_az
Xcore VDD VSS VH VB0F VB1F RST RSTB RUN RUNB ARM IB RAMP sum sum ma ma inp integrator_core
.ends integrator
