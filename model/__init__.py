"""livq real-number model"""
