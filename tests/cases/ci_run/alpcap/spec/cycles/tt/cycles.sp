cycles: a whole deck's shape (test input)
.options klu
.tran 4p 4.065000e-08 0 4p
.control
run
.endc
.end
