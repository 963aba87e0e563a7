* core
.subckt core INP INN
.ends core
