# Behavioural stand-ins (not the IP)

Each file here defines a block of the plan with the same name and ports as its transistor version in
spice/, written with ngspice behavioural sources and XSPICE digital models. They served to close the
loop first (issue "Whole loop on first-cut transistors"), before the transistor blocks were swapped in
one at a time. No signoff bench uses them: `make behav-loop` runs the loop deck with a chosen set of
them (benches/lock_behav.sp), and nothing here is a figure of the IP.
