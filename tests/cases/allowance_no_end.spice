.subckt opamp VDD VSS INP INN OUT IBIAS
MM1 fb INP tail VSS sg13_lv_nmos w=8u l=1u
