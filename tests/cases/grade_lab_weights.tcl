# Lab 1's cell with weights of its own (they add up to 100), for the
# grader's tests of a lab that overrides the specification's weights.
cells {inv_1}
checks {DRC LVS LEF}
weights {DRC 40 LVS 50 LEF 10}
