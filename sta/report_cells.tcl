# Liberty read and cell report
read_liberty $::env(CHALK_LIB)
foreach cell [get_lib_cells */*] {
    report_lib_cell [get_full_name $cell]
}
puts "read done"
