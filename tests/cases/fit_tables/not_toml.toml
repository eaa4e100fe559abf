[[fit]
corner = tt
