"""relatchgen characteriser"""
