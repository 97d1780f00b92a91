* PART
v1 a 0 1
