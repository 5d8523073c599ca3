"""assaysense read column measurement"""
