"""Clock synthesiser loop model"""
