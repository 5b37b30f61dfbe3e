"""livq error budget"""
