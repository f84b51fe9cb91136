* power_stage, extracted by the project
* power_stage
.subckt power_stage a b
.ends
