guard_case::array 10 10 vss 3
