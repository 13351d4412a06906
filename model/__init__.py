"""tansy-steer real-number model and its parameters"""
