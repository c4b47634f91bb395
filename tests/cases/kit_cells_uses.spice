* a netlist that calls the renamed cells
XLOAD Q VSS VSS VDD VDD QL test_hd_inv_2
XGATE A B VSS VSS VDD VDD Y
+ test_hd_nand2_1
XOTHER A Y VDD VSS own_cell
