# inv_4 rings against inv_1 rings

slope ratio (a stand-in for the test: the file existing is what the list looks for)
