* driver, extracted by the project
* driver
.subckt driver a b
.ends
