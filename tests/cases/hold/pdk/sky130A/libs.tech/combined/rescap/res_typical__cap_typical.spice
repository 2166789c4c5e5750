* res_typical__cap_typical for the hold tests
