* passives alone
XC a 0 cap_cmim w=4u l=4u
