# CDL of the final block for the kit's LVS (run in build/flow/<design>/ by flow.mk):
# fills and decaps included (-include_fillers), subcircuits from cells/*.cdl.
read_db [glob results/*/*/base/6_final.odb]
write_cdl -include_fillers -masters $::env(HVX_CDL) signoff/[[ord::get_db_block] getName]_block.cdl
