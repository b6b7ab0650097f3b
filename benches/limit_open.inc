* well limit open, UP always allowed
rupok high_source UPOK 10k
