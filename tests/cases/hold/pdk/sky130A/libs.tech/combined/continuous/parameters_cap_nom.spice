* parameters_cap_nom for the hold tests
