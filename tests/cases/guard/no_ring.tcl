guard_case::bare 10 10
