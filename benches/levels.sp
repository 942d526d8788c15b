* word-line read level and sense reference, one law in VDD for every bench
* A bench that runs the edges of the read level's window moves its own VRD source by vrd_shift.
.param vrd={vdd - 0.70}
.param vrd_shift=0
.param vref={vdd - 0.12}
