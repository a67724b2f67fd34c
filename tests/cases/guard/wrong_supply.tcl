guard_case::array 10 10 vdd
