guard_case::array 10 10 vss 6
guard_case::array 30 10
