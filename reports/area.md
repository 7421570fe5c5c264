# Cell area against the kit

Made by `make area` (`scripts/area_report.py`, from build/gds/csr_cells.tsv of `make cells` and the kit's LEF); `tests/test_figure_runs.py` regenerates it and compares it with this file.

Width in 0.48 um sites; all cells are 3.78 um tall. Domino ORs are compared with an OR of the same width built from kit gates (OR4: sg13g2_or4_1).

| cell | sites | kit reference | kit sites | ratio |
|---|---:|---|---:|---:|
| csr_a21oi_1 | 5 | sg13g2_a21oi_1 | 5 | 1.00 |
| csr_a21oi_2 | 8 | sg13g2_a21oi_2 | 8 | 1.00 |
| csr_a221oi_1 | 8 | sg13g2_a221oi_1 | 8 | 1.00 |
| csr_a221oi_2 | 13 | (no kit cell of this function) | | |
| csr_a22oi_1 | 6 | sg13g2_a22oi_1 | 6 | 1.00 |
| csr_a22oi_2 | 10 | (no kit cell of this function) | | |
| csr_dor16_ck_1 | 32 | sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nand4_1 | 30 | 1.07 |
| csr_dor16_fl_1 | 20 | sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nand4_1 | 30 | 0.67 |
| csr_dor16_ft_1 | 25 | sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nand4_1 | 30 | 0.83 |
| csr_dor16_hs_1 | 29 | sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nand4_1 | 30 | 0.97 |
| csr_dor4_ck_1 | 19 | sg13g2_or4_1 | 8 | 2.38 |
| csr_dor4_fl_1 | 8 | sg13g2_or4_1 | 8 | 1.00 |
| csr_dor4_ft_1 | 12 | sg13g2_or4_1 | 8 | 1.50 |
| csr_dor4_hs_1 | 16 | sg13g2_or4_1 | 8 | 2.00 |
| csr_dor8_ck_1 | 24 | sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nand2_1 | 16 | 1.50 |
| csr_dor8_fl_1 | 12 | sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nand2_1 | 16 | 0.75 |
| csr_dor8_ft_1 | 16 | sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nand2_1 | 16 | 1.00 |
| csr_dor8_hs_1 | 20 | sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nand2_1 | 16 | 1.25 |
| csr_nand4_1 | 6 | sg13g2_nand4_1 | 6 | 1.00 |
| csr_nor4_1 | 6 | sg13g2_nor4_1 | 6 | 1.00 |
| csr_nor8_1 | 16 | sg13g2_nor4_1 + sg13g2_nor4_1 + sg13g2_nand2_1 + sg13g2_inv_1 | 19 | 0.84 |
| csr_o21ai_1 | 5 | sg13g2_o21ai_1 | 5 | 1.00 |
| csr_o21ai_2 | 8 | (no kit cell of this function) | | |
| csr_o22ai_1 | 6 | (no kit cell of this function) | | |
| csr_o22ai_2 | 10 | (no kit cell of this function) | | |
| csr_or4_1 | 7 | sg13g2_or4_1 | 8 | 0.88 |
