* bias_generator, extracted by the project
* bias_generator
.subckt bias_generator a b
.ends
