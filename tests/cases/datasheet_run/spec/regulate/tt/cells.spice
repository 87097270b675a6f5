* netlists
* core, extracted by the project
.subckt core a b
.ends core
