lock_tt: the loop deck's shape (test input)
.param tstop=450n
.tran 5p {tstop} 0 5p uic
.end
