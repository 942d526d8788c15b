* word-line read level and sense reference, one law in VDD for every bench
.param vrd={vdd - 0.65}
.param vref={vdd - 0.1}
