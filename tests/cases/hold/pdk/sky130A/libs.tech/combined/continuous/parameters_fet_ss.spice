* parameters_fet_ss for the hold tests
