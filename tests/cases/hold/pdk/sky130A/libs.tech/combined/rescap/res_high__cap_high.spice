* res_high__cap_high for the hold tests
