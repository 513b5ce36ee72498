| Row |
