* power_stage, extracted by the project
* power_stage
.subckt power_stage inp inn
.ends
