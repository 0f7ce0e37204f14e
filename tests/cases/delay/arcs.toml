# worked out by hand from the functions in cells.toml

[nand3_1]
negative_unate = ["A_Y_rise_B1C1", "A_Y_fall_B1C1", "B_Y_rise_A1C1", "B_Y_fall_A1C1", "C_Y_rise_A1B1", "C_Y_fall_A1B1"]
positive_unate = []

[inv_8]
negative_unate = ["A_Y_rise", "A_Y_fall"]
positive_unate = []

[mux2_1]
negative_unate = ["S_X_rise_A01A10", "S_X_fall_A01A10"]
positive_unate = [
    "A0_X_rise_A10S0", "A0_X_fall_A10S0", "A0_X_rise_A11S0", "A0_X_fall_A11S0",
    "A1_X_rise_A00S1", "A1_X_fall_A00S1", "A1_X_rise_A01S1", "A1_X_fall_A01S1",
    "S_X_rise_A00A11", "S_X_fall_A00A11",
]

[a211oi_2]
negative_unate = [
    "A1_Y_rise_A21B10C10", "A1_Y_fall_A21B10C10",
    "A2_Y_rise_A11B10C10", "A2_Y_fall_A11B10C10",
    "B1_Y_rise_A10A20C10", "B1_Y_fall_A10A20C10", "B1_Y_rise_A10A21C10", "B1_Y_fall_A10A21C10",
    "B1_Y_rise_A11A20C10", "B1_Y_fall_A11A20C10",
    "C1_Y_rise_A10A20B10", "C1_Y_fall_A10A20B10", "C1_Y_rise_A10A21B10", "C1_Y_fall_A10A21B10",
    "C1_Y_rise_A11A20B10", "C1_Y_fall_A11A20B10",
]
positive_unate = []
