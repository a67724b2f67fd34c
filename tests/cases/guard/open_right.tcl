guard_case::array 10 10
guard_case::array 30 10 vss 6
