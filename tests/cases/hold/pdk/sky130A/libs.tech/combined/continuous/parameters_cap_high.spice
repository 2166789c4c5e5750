* parameters_cap_high for the hold tests
