* bias_divider, extracted by the project
* bias_divider
.subckt bias_divider a b
.ends
