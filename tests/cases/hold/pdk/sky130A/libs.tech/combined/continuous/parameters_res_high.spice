* parameters_res_high for the hold tests
