* sample {{sample}}
{{mismatch}}
{{conditions}}
