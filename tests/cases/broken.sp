.subckt twoport in out
rseries in out {undefined_value}
.ends twoport
