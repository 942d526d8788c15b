* word-line read level and sense reference, one law in VDD for every bench
* A bench that runs the edges of a window moves its own VRD or VREF source by vrd_shift or vref_shift.
.param vrd={vdd - 0.70}
.param vrd_shift=0
.param vref={vdd - 0.11}
.param vref_shift=0
