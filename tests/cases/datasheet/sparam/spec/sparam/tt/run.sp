* run at tt, test input
* Test input for tests/datasheet.test, written by make_cases.tcl in this folder. The numbers are made up.
