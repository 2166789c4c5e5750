* parameters_res_nom for the hold tests
