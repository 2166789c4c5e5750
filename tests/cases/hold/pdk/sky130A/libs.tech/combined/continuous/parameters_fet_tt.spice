* parameters_fet_tt for the hold tests
